// erla_block: ERLA lab 6 block spine (SPEC S-2 lab 6, small form).
// A 4-bit shift register of kit flip-flops (yosys maps the always block onto the kit's
// reset flop) with hand-instantiated ERLA inverters in the data path: two erla_inv_1 in
// series after every stage, so the data keeps its polarity and every inverter drives
// something (the flow removes none of them), and a pair of erla_inv_4 driving the output.
//   d -> r[0] -> inv,inv -> r[1] -> inv,inv -> r[2] -> inv,inv -> r[3] -> inv,inv -> inv4,inv4 -> q
module erla_block (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    output wire q
);
    reg  [3:0] r;
    wire [3:0] n;   // after the first inverter of each pair (inverted)
    wire [3:0] t;   // after the second inverter of each pair (true polarity)

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : stage
            erla_inv_1 u_inv_a (.A(r[i]), .Y(n[i]));
            erla_inv_1 u_inv_b (.A(n[i]), .Y(t[i]));
        end
    endgenerate

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            r <= 4'b0;
        else
            r <= {t[2:0], d};

    wire qn;        // after the first erla_inv_4 (inverted)
    erla_inv_4 u_out_a (.A(t[3]), .Y(qn));
    erla_inv_4 u_out_b (.A(qn), .Y(q));
endmodule
