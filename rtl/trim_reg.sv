// Serial trim register that holds the two hybrids' bank codes, reset to code 4.
module trim_reg (
    input  logic       sclk,
    input  logic       rst_n,          // asynchronous, active low
    input  logic       sdata,
    input  logic       load,
    output logic [2:0] trim_a,
    output logic [2:0] trim_b
);

    localparam logic [5:0] RESET_WORD = 6'b100_100;

    logic [5:0] shift;

    // SHIFT REGISTER
    // The first bit shifted in ends in shift[5], the MSB of hybrid A's code.
    // It holds while load is high, so a load never takes a half-moved word.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            shift <= RESET_WORD;
        else if (!load)
            shift <= {shift[4:0], sdata};
    end

    // SHADOW REGISTER
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            {trim_a, trim_b} <= RESET_WORD;
        else if (load)
            {trim_a, trim_b} <= shift;
    end

endmodule
