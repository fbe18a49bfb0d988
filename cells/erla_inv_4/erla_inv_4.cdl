* erla_inv_4: 4x inverter, written by hand (SPEC S-1); never derived from the layout.
* Four fingers of erla_inv_1's devices in parallel: NMOS 4 x 0.74/0.13, PMOS 4 x 1.12/0.13
* (the kit's sg13g2_inv_4 totals, 2.96 and 4.48 µm), so it drives four times the load.
.SUBCKT erla_inv_4 Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos m=4 w=740n l=130n
MP1 Y A VDD VDD sg13_lv_pmos m=4 w=1.12u l=130n
.ENDS
