// Inverter before a flip-flop
module inverted_register (
    input  wire clock,
    input  wire d,
    output reg  q
);
    always @(posedge clock)
        q <= ~d;
endmodule
