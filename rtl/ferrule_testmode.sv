`timescale 1ns / 1ps

// Test-mode decoder of the ferrule LDO. Every rising test_clk with test_load
// low shifts test_data into a 20-bit register, the 16-bit key first and then
// {bulk_off, sink[2:0]}. A rising test_clk with test_load high loads the lower
// 4 bits into the outputs if the upper 16 equal KEY, and clears the outputs
// otherwise. The register is cleared on every load and by rst_n.
module ferrule_testmode (
    input  logic       rst_n,
    input  logic       test_clk,
    input  logic       test_data,
    input  logic       test_load,
    output logic       bulk_off,
    output logic [2:0] sink
);

    // KEY has no period shorter than 16 bits, so a stuck or cycling data pin
    // cannot produce it. Its top bit is 1, so fewer than 20 shifts after a
    // clear leave a 0 in the compared field and cannot unlock either.
    localparam logic [15:0] KEY = 16'hD3A4;

    logic [19:0] shifter;

    always_ff @(posedge test_clk or negedge rst_n) begin
        if (!rst_n) begin
            shifter  <= '0;
            bulk_off <= 1'b0;
            sink     <= '0;
        end else if (test_load) begin
            shifter <= '0;
            if (shifter[19:4] == KEY)
                {bulk_off, sink} <= shifter[3:0];
            else
                {bulk_off, sink} <= '0;
        end else begin
            shifter <= {shifter[18:0], test_data};
        end
    end

endmodule
