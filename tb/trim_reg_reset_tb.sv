`timescale 1ns / 1ps

module trim_reg_reset_tb;

    localparam realtime HALF_PERIOD = 10.0;

    logic       sclk = 1'b0;
    logic       rst_n = 1'b1;
    logic       sdata = 1'bx;
    logic       load = 1'bx;
    logic [2:0] trim_a;
    logic [2:0] trim_b;

    int unknown = 0;
    int checks = 0;

    trim_reg dut (.*);

    always #(HALF_PERIOD) sclk = ~sclk;

    function automatic void count_unknown(string what);
        logic [5:0] word;
        word = {trim_a, trim_b};
        checks++;
        for (int i = 0; i < 6; i++)
            if ($isunknown(word[i])) begin
                unknown++;
                $display("%0t ns %s: bit %0d of {trim_a, trim_b} is %b", $realtime, what, i, word[i]);
            end
    endfunction

    initial begin
        // The registers power up unknown, and the inputs stay unknown
        // through reset, which must override both.
        #(HALF_PERIOD / 2);
        rst_n = 1'b0;
        #1;
        count_unknown("reset asserted");
        repeat (4) begin
            @(posedge sclk);
            #1;
            count_unknown("clocked in reset");
        end

        // RELEASE
        @(negedge sclk);
        sdata = 1'b1;
        load = 1'b0;
        rst_n = 1'b1;
        #1;
        count_unknown("reset released");
        repeat (3) begin
            @(posedge sclk);
            #1;
            count_unknown("shift after reset");
        end

        @(negedge sclk);
        load = 1'b1;
        @(posedge sclk);
        #1;
        count_unknown("load after reset");

        $display("checks = %0d", checks);
        $display("unknown_after_reset = %0d", unknown);
        $finish;
    end

endmodule
