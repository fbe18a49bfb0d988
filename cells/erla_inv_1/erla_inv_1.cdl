* erla_inv_1: 1x inverter, written by hand (SPEC S-1); never derived from the layout.
.SUBCKT erla_inv_1 Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=740n l=130n
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
.ENDS
