// Four lanes of three chained inverters
module inverter_lanes (
    input  wire [3:0] a,
    output wire [3:0] y
);
    wire [3:0] first = ~a;
    wire [3:0] second = ~first;

    assign y = ~second;
endmodule
