// kept combinational, because the proof is one sat step with no initial state
module datapath (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    input  wire       select,
    output wire [3:0] sum,
    output wire       carry_out,
    output wire       less,
    output wire       equal,
    output wire [3:0] picked_n
);

    assign {carry_out, sum} = a + b + carry_in;

    assign less  = a < b;
    assign equal = a == b;

    // an inverted select, which ABC maps onto mux2i
    assign picked_n = ~(select ? a : b);

endmodule
