// Gated register bank and latches

module gated_latch (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [3:0] data,
    input  wire       gate,
    input  wire       d,
    output reg  [3:0] bank,
    output reg        plain_q,
    output reg        reset_q
);

    // Load the bank while load is high
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            bank <= 4'b0000;
        else if (load)
            bank <= data;

    // Pass d while gate is high
    always @*
        if (gate)
            plain_q = d;

    // Pass d while gate is high, clear while rst_n is low
    always @*
        if (!rst_n)
            reset_q = 1'b0;
        else if (gate)
            reset_q = d;

endmodule
