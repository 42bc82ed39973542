`timescale 1ns / 1ps

// Reset test of ferrule_testmode from unknown inputs

module ferrule_testmode_reset_tb;

    localparam int HALF_PERIOD = 50;

    logic       rst_n;
    logic       test_clk;
    logic       test_data;
    logic       test_load;
    logic       bulk_off;
    logic [2:0] sink;

    int unknowns = 0;
    int checked = 0;
    int seed = 32'h5EED_0002;

    ferrule_testmode dut (
        .rst_n    (rst_n),
        .test_clk (test_clk),
        .test_data(test_data),
        .test_load(test_load),
        .bulk_off (bulk_off),
        .sink     (sink)
    );

    function automatic void count_unknowns(input string where);
        logic [3:0] outputs;

        outputs = {bulk_off, sink};
        for (int i = 0; i < 4; i++) begin
            checked++;
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknowns++;
                $display("unknown output bit %0d after %s: %b", i, where, outputs);
            end
        end
    endfunction

    initial begin
        int random_value;

        // Inputs stay X while the clock runs, then rst_n is pulsed
        #(HALF_PERIOD);
        repeat (3) begin
            test_clk = 1'b1;
            #(HALF_PERIOD);
            test_clk = 1'b0;
            #(HALF_PERIOD);
        end
        test_clk = 1'bx;
        #(HALF_PERIOD);
        rst_n = 1'b0;
        #1 count_unknowns("rst_n low");
        #(HALF_PERIOD);
        rst_n = 1'b1;
        #1 count_unknowns("rst_n high");

        // test_load low, test_data X and then random
        test_load = 1'b0;
        test_clk = 1'b0;
        for (int cycle = 0; cycle < 24; cycle++) begin
            random_value = $random(seed);
            test_data = (cycle < 8) ? 1'bx : random_value[0];
            #(HALF_PERIOD);
            test_clk = 1'b1;
            #1 count_unknowns("rising test_clk");
            #(HALF_PERIOD - 1);
            test_clk = 1'b0;
            #1 count_unknowns("falling test_clk");
        end

        if (checked == 0)
            unknowns++;
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
