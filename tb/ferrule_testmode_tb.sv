`timescale 1ns / 1ps

// Self-checking testbench of ferrule_testmode against a reference model

module ferrule_testmode_tb;

    localparam int HALF_PERIOD = 50;
    localparam logic [15:0] EXPECTED_KEY = 16'hD3A4;
    localparam int SHOWN_MISMATCHES = 10;

    logic       rst_n = 1'b1;
    logic       test_clk = 1'b0;
    logic       test_data = 1'b0;
    logic       test_load = 1'b0;
    logic       bulk_off;
    logic [2:0] sink;

    int failures = 0;
    int compares = 0;
    int seed = 32'h5EED_0001;

    ferrule_testmode dut (
        .rst_n    (rst_n),
        .test_clk (test_clk),
        .test_data(test_data),
        .test_load(test_load),
        .bulk_off (bulk_off),
        .sink     (sink)
    );

    // Reference model
    // The model keeps the bits shifted since the last clear as a list, oldest
    // first, and pads it with zeros to 20 entries when a load is decoded.
    bit         model_bits[$];
    logic [3:0] model_out = 4'b0000;
    bit         model_matched = 1'b0;
    int         model_unlocks = 0;

    function automatic void model_clear();
        model_bits.delete();
        model_out = 4'b0000;
        model_matched = 1'b0;
    endfunction

    function automatic void model_shift(input bit data);
        model_bits.push_back(data);
        if (model_bits.size() > 20)
            void'(model_bits.pop_front());
    endfunction

    function automatic void model_load();
        bit window[20];
        int padding;

        padding = 20 - model_bits.size();
        for (int i = 0; i < 20; i++)
            window[i] = (i < padding) ? 1'b0 : model_bits[i - padding];

        model_matched = 1'b1;
        for (int i = 0; i < 16; i++)
            if (window[i] != EXPECTED_KEY[15 - i])
                model_matched = 1'b0;

        if (model_matched) begin
            model_out = {window[16], window[17], window[18], window[19]};
            model_unlocks++;
        end else begin
            model_out = 4'b0000;
        end
        model_bits.delete();
    endfunction

    // Checks
    function automatic void check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            if (failures <= SHOWN_MISMATCHES)
                $display("check failed at %0t: %s", $time, what);
        end
    endfunction

    function automatic void compare(input string where);
        compares++;
        if ({bulk_off, sink} !== model_out) begin
            failures++;
            if (failures <= SHOWN_MISMATCHES)
                $display("mismatch at %0t after %s: dut %b model %b", $time, where, {bulk_off, sink}, model_out);
        end
    endfunction

    // Drivers
    task automatic clock(input logic data, input logic load);
        test_data = data;
        test_load = load;
        #(HALF_PERIOD);
        test_clk = 1'b1;
        if (rst_n) begin
            if (load)
                model_load();
            else
                model_shift(data);
        end
        #1 compare("rising test_clk");
        #(HALF_PERIOD - 1);
        test_clk = 1'b0;
        #1 compare("falling test_clk");
    endtask

    // Shifts bits[count-1] first and bits[0] last
    task automatic send(input logic [63:0] bits, input int count);
        for (int i = count - 1; i >= 0; i--)
            clock(bits[i], 1'b0);
    endtask

    task automatic load();
        clock(1'b0, 1'b1);
    endtask

    task automatic unlock(input logic [3:0] payload);
        send({EXPECTED_KEY, payload}, 20);
        load();
    endtask

    task automatic reset_pulse();
        #(HALF_PERIOD / 2);
        rst_n = 1'b0;
        model_clear();
        #1 compare("rst_n low");
        #(HALF_PERIOD / 2);
        rst_n = 1'b1;
        #1 compare("rst_n high");
    endtask

    // Test sequence
    initial begin
        logic [15:0] flipped;
        logic [19:0] stream;
        logic [63:0] random_bits;
        bit          periodic;
        int          unlocks_before;
        int          random_value;

        // Power-on reset
        #1 rst_n = 1'b0;
        model_clear();
        #(HALF_PERIOD);
        compare("power-on reset");
        rst_n = 1'b1;
        #1 compare("reset release");

        // No period shorter than 16 in the key constant
        for (int p = 1; p < 16; p++) begin
            periodic = 1'b1;
            for (int i = 0; i + p < 16; i++)
                if (EXPECTED_KEY[i] != EXPECTED_KEY[i + p])
                    periodic = 1'b0;
            check(!periodic, $sformatf("key repeats with period %0d", p));
        end

        // Right key loads every payload
        for (int payload = 0; payload < 16; payload++) begin
            unlocks_before = model_unlocks;
            unlock(payload[3:0]);
            check({bulk_off, sink} === payload[3:0], $sformatf("payload %0d not loaded", payload));
            check(model_unlocks == unlocks_before + 1, "model missed the right key");

            // The load cleared the register, so a second load clears the outputs
            load();
            check({bulk_off, sink} === 4'b0000, "second load did not clear");
        end

        // Every single-bit flip of the key clears
        for (int b = 0; b < 16; b++) begin
            unlock(4'b1111);
            check({bulk_off, sink} === 4'b1111, "unlock before the flipped key failed");
            flipped = EXPECTED_KEY ^ (16'h0001 << b);
            send({flipped, 4'b1111}, 20);
            load();
            check({bulk_off, sink} === 4'b0000, $sformatf("key with bit %0d flipped did not clear", b));
        end

        // Periodic patterns of period 1 to 15 never unlock
        // The first pass shifts the repeated seed as all 20 bits. The second
        // repeats it over the key field only and appends payload 1111, so an
        // unlock would show at the outputs even where the pattern's own payload is 0.
        unlocks_before = model_unlocks;
        for (int p = 1; p < 16; p++) begin
            for (int seed_value = 0; seed_value < (1 << p); seed_value++) begin
                for (int j = 0; j < 20; j++)
                    stream[19 - j] = seed_value[j % p];

                send(stream, 20);
                load();
                check({bulk_off, sink} === 4'b0000, $sformatf("period %0d seed %0d unlocked", p, seed_value));

                send({stream[19:4], 4'b1111}, 20);
                load();
                check({bulk_off, sink} === 4'b0000, $sformatf("period %0d seed %0d unlocked with payload 1111", p, seed_value));
            end
        end
        check(model_unlocks == unlocks_before, "model unlocked on a periodic pattern");

        // Fewer than 20 shifts after a clear
        // Both the head and the tail of a right key are tried.
        unlocks_before = model_unlocks;
        stream = {EXPECTED_KEY, 4'b1111};
        for (int n = 0; n < 20; n++) begin
            load();
            send(stream >> (20 - n), n);
            load();
            check({bulk_off, sink} === 4'b0000, $sformatf("first %0d bits of the key unlocked", n));

            send(stream, n);
            load();
            check({bulk_off, sink} === 4'b0000, $sformatf("last %0d bits of the key unlocked", n));
        end
        check(model_unlocks == unlocks_before, "model unlocked on a short key");

        // Only the last 20 bits before a load count
        send(64'h5A, 7);
        unlock(4'b1010);
        check({bulk_off, sink} === 4'b1010, "leading bits stopped the unlock");

        // test_load held high for two clocks
        unlock(4'b0110);
        load();
        load();
        check({bulk_off, sink} === 4'b0000, "second of two loads did not clear");

        // Reset with half a key shifted, clock low
        unlock(4'b1111);
        send(stream >> 10, 10);
        reset_pulse();
        check({bulk_off, sink} === 4'b0000, "reset with test_clk low did not clear");
        send(stream, 10);
        load();
        check({bulk_off, sink} === 4'b0000, "key split by a reset unlocked");

        // Reset while test_clk is high
        unlock(4'b1001);
        test_data = 1'b1;
        test_load = 1'b0;
        #(HALF_PERIOD);
        test_clk = 1'b1;
        model_shift(1'b1);
        #1 compare("rising test_clk");
        rst_n = 1'b0;
        model_clear();
        #1 compare("rst_n low with test_clk high");
        check({bulk_off, sink} === 4'b0000, "reset with test_clk high did not clear");
        #(HALF_PERIOD);
        test_clk = 1'b0;
        #1 compare("falling test_clk in reset");
        rst_n = 1'b1;
        #1 compare("rst_n high");

        // Clocks during reset are ignored
        rst_n = 1'b0;
        model_clear();
        unlock(4'b0101);
        check({bulk_off, sink} === 4'b0000, "unlocked while in reset");
        rst_n = 1'b1;
        #1 compare("rst_n high");
        unlock(4'b0101);
        check({bulk_off, sink} === 4'b0101, "no unlock after reset");

        // Random traffic with the key mixed in
        unlocks_before = model_unlocks;
        for (int step = 0; step < 4000; step++) begin
            random_value = $random(seed);
            case (random_value[4:0])
                0, 1, 2: load();
                3:       begin
                             random_bits = $random(seed);
                             unlock(random_bits[3:0]);
                         end
                4:       begin
                             random_bits = $random(seed);
                             send({EXPECTED_KEY, random_bits[3:0]}, 20);
                         end
                5:       if (random_value[9:5] == 0) reset_pulse();
                default: clock(random_value[31], 1'b0);
            endcase
        end
        check(model_unlocks > unlocks_before, "random traffic never unlocked");

        check(compares > 0, "no compare ran");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
