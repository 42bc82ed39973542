`timescale 1ns / 1ps

// d_cosim top of the test-mode decoder
// Icarus hands each vector to ngspice MSB first, so the first node in each
// bracket of the d_cosim instance is bit 3.
module ferrule_testmode_cosim (
    input  wire [3:0] pins_in,
    output wire [3:0] pins_out
);

    ferrule_testmode decoder (
        .rst_n    (pins_in[3]),
        .test_clk (pins_in[2]),
        .test_data(pins_in[1]),
        .test_load(pins_in[0]),
        .bulk_off (pins_out[3]),
        .sink     (pins_out[2:0])
    );

endmodule
