// ERLA functional check (SPEC S-6.4), written by erla/funcsim.py: the Verilog model of ${cell}
// (${model}) driven by the same vectors as the SPICE deck; every output printed at the middle
// of every interval as "S <vector> <pin> <value>".
`timescale 1ns/1ps
module erla_funcsim_tb;
${decls}
	${cell} dut (${conns});
	initial begin
${steps}
		$$finish;
	end
endmodule
