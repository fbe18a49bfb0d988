// erla_block: ERLA lab 6 in small form (SPEC S-2 lab 6, S-8): an 8-bit shift register and a
// 4-bit counter, both with a SYNCHRONOUS active-high reset `rst` (no asynchronous reset anywhere).
// Every flip-flop is written as a plain `always @(posedge clk)`: yosys maps it onto erla_tgff_1
// (DFF_LIB_FILE = ERLA's typ Liberty; the reset and the enable become kit logic in front of D).
// Hand-instantiated ERLA inverters, so every ERLA row cell is used:
//  * two erla_inv_1 in series after every shift stage (the data keeps its polarity; every
//    inverter drives something, so the flow removes none of them);
//  * a pair of erla_inv_4 driving the serial output q.
//   d -> sr[0] -> inv,inv -> sr[1] -> ... -> sr[7] -> inv,inv -> inv4,inv4 -> q
//   count: +1 on every clock edge with en = 1, 0 on an edge with rst = 1 (rst wins)
module erla_block (
    input  wire       clk,
    input  wire       rst,
    input  wire       d,
    input  wire       en,
    output wire       q,
    output wire [3:0] count
);
    // shift register: 8 flip-flops
    reg  [7:0] sr;
    wire [7:0] n;   // after the first erla_inv_1 of each pair (inverted)
    wire [7:0] t;   // after the second erla_inv_1 of each pair (true polarity)

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : stage
            erla_inv_1 u_inv_a (.A(sr[i]), .Y(n[i]));
            erla_inv_1 u_inv_b (.A(n[i]), .Y(t[i]));
        end
    endgenerate

    always @(posedge clk)
        if (rst)
            sr <= 8'b0;
        else
            sr <= {t[6:0], d};

    wire qn;        // after the first erla_inv_4 (inverted)
    erla_inv_4 u_out_a (.A(t[7]), .Y(qn));
    erla_inv_4 u_out_b (.A(qn), .Y(q));

    // counter: 4 flip-flops
    reg [3:0] cnt;
    always @(posedge clk)
        if (rst)
            cnt <= 4'd0;
        else if (en)
            cnt <= cnt + 4'd1;
    assign count = cnt;
endmodule
