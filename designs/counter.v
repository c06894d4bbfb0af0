// Johnson counter

module counter (
    input  wire       clk,
    input  wire       rst_n,
    output reg  [3:0] q
);

    // Shift the inverted last bit in, clear while rst_n is low
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= 4'b0000;
        else
            q <= {q[2:0], ~q[3]};

endmodule
