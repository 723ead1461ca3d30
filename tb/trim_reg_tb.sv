`timescale 1ns / 1ps

module trim_reg_tb;

    localparam int SEED = 4711;
    localparam int RANDOM_CYCLES = 5000;
    localparam int LOAD_ODDS = 7;            // one load in seven random cycles
    localparam int RESET_ODDS = 150;
    localparam int REPORTED = 10;            // mismatches printed in full
    localparam realtime HALF_PERIOD = 10.0;  // 50 MHz serial clock

    logic       sclk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sdata = 1'b0;
    logic       load = 1'b0;
    logic [2:0] trim_a;
    logic [2:0] trim_b;

    int seed = SEED;
    int failures = 0;
    int checks = 0;

    trim_reg dut (.*);

    always #(HALF_PERIOD) sclk = ~sclk;

    // REFERENCE MODEL
    // history holds every bit shifted since reset, oldest first, after the
    // reset word, so the word on the next load is its last six entries read
    // as a2 a1 a0 b2 b1 b0.
    bit history[$];
    bit [2:0] model_a;
    bit [2:0] model_b;

    function automatic void model_reset();
        history = '{1, 0, 0, 1, 0, 0};
        model_a = 3'd4;
        model_b = 3'd4;
    endfunction

    function automatic void model_clock(bit data, bit strobe);
        int last;
        last = history.size() - 1;
        if (strobe) begin
            model_a = {history[last - 5], history[last - 4], history[last - 3]};
            model_b = {history[last - 2], history[last - 1], history[last]};
        end else begin
            history.push_back(data);
            if (history.size() > 6)
                void'(history.pop_front());
        end
    endfunction

    // CHECKS
    function automatic void expect_codes(string what, logic [2:0] want_a, logic [2:0] want_b);
        checks++;
        if (trim_a !== want_a || trim_b !== want_b) begin
            failures++;
            if (failures <= REPORTED)
                $display("%0t ns %s: trim_a %b trim_b %b, expected %b %b",
                         $realtime, what, trim_a, trim_b, want_a, want_b);
        end
    endfunction

    function automatic void expect_model(string what);
        expect_codes(what, model_a, model_b);
    endfunction

    // STIMULUS
    // Inputs change on the falling edge, half a period from either sampling edge.
    task automatic cycle(bit data, bit strobe);
        sdata = data;
        load = strobe;
        @(posedge sclk);
        model_clock(data, strobe);
        @(negedge sclk);
        expect_model(strobe ? "load" : "shift");
    endtask

    task automatic send(bit [2:0] code_a, bit [2:0] code_b);
        bit [5:0] word;
        word = {code_a, code_b};
        for (int i = 5; i >= 0; i--)
            cycle(word[i], 1'b0);
        cycle($random(seed), 1'b1);
        expect_codes("send", code_a, code_b);
    endtask

    task automatic pulse_reset();
        #(HALF_PERIOD / 2);
        rst_n = 1'b0;
        model_reset();
        #1;
        expect_codes("reset asserted", 3'd4, 3'd4);
        @(negedge sclk);
        rst_n = 1'b1;
    endtask

    initial begin
        model_reset();

        // POWER-UP RESET
        repeat (3) @(negedge sclk);
        expect_codes("power-up reset", 3'd4, 3'd4);
        rst_n = 1'b1;

        // LOAD WITHOUT SHIFT AFTER RESET
        cycle(1'b1, 1'b1);
        cycle(1'b0, 1'b1);
        expect_codes("load after reset", 3'd4, 3'd4);

        // EVERY CODE PAIR
        for (int a = 0; a < 8; a++)
            for (int b = 0; b < 8; b++)
                send(a, b);

        // SHIFT WITHOUT LOAD
        send(3'd5, 3'd2);
        repeat (6) cycle($random(seed), 1'b0);
        expect_codes("shift without load", 3'd5, 3'd2);
        cycle(1'b0, 1'b1);
        repeat (2) cycle($random(seed), 1'b1);
        expect_model("load without shift");

        // RESET IN THE MIDDLE OF A SHIFT
        send(3'd1, 3'd6);
        cycle(1'b0, 1'b0);
        cycle(1'b1, 1'b0);
        cycle(1'b1, 1'b0);
        pulse_reset();
        expect_codes("after mid-shift reset", 3'd4, 3'd4);
        cycle(1'b1, 1'b1);
        expect_codes("load after mid-shift reset", 3'd4, 3'd4);
        repeat (3) cycle(1'b1, 1'b0);
        cycle(1'b0, 1'b1);
        expect_codes("half word after reset", 3'd4, 3'd7);
        send(3'd3, 3'd5);

        // RANDOM CYCLES
        for (int n = 0; n < RANDOM_CYCLES; n++) begin
            if ($unsigned($random(seed)) % RESET_ODDS == 0)
                pulse_reset();
            else
                cycle($random(seed), $unsigned($random(seed)) % LOAD_ODDS == 0);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
