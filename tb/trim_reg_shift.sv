`timescale 1ns / 1ps

module trim_reg_shift;

    localparam realtime HALF_PERIOD = 10.0;

    logic       sclk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sdata = 1'b0;
    logic       load = 1'b0;
    logic [2:0] trim_a;
    logic [2:0] trim_b;

    int code_a;
    int code_b;
    logic [5:0] word;

    trim_reg dut (.*);

    always #(HALF_PERIOD) sclk = ~sclk;

    initial begin
        if (!$value$plusargs("code_a=%d", code_a) || !$value$plusargs("code_b=%d", code_b))
            $fatal(1, "give +code_a=N and +code_b=N");
        if (code_a < 0 || code_a > 7 || code_b < 0 || code_b > 7)
            $fatal(1, "codes must lie in 0..7, got %0d and %0d", code_a, code_b);
        word = {code_a[2:0], code_b[2:0]};

        repeat (2) @(negedge sclk);
        rst_n = 1'b1;

        // SHIFT, MSB OF A FIRST
        for (int i = 5; i >= 0; i--) begin
            sdata = word[i];
            @(negedge sclk);
        end

        // LOAD
        load = 1'b1;
        @(negedge sclk);
        load = 1'b0;
        @(negedge sclk);

        $display("trim_a = %b", trim_a);
        $display("trim_b = %b", trim_b);
        $finish;
    end

endmodule
