// ERLA sequential check (SPEC S-6.4), written by erla/seqsim.py: the Verilog model of ${cell}
// (${model}) driven by the same input events as the SPICE deck (each at the start of its
// ramp there); ${out} printed at every sample time as "S <sample> <value>".
`timescale 1ns/1ps
module erla_seqsim_tb;
	reg ${regs};
	wire ${out};
	${cell} dut (${conns});
	initial begin
${steps}
		$$finish;
	end
endmodule
