* erla_tgff_1: 24T transmission-gate D flip-flop (rising edge, no reset), written by hand
* (SPEC S-1); never derived from the layout. Master transparent while CLK is low; Q takes D at
* the rising CLK edge. Nets: ckb = !CLK, cki = !ckb; db = !D; m = master storage node (master
* transmission-gate output), mb = !m; s = slave storage node, sb = !s; Q = !sb.
*
* Roles and sizes (W/L in um; every L is the kit minimum 0.13):
*   M1  M2   CLK inverter, CLK -> ckb          N 0.42 P 0.64  drives 5 gates (~3 um), keeps CLK pin cap low
*   M3  M4   second CLK inverter, ckb -> cki   N 0.42 P 0.64  drives 4 clock gates (~2 um)
*   M5  M6   input inverter, D -> db           N 0.42 P 0.64  one transmission gate to drive
*   M7  M8   master transmission gate db <-> m N 0.42 P 0.64  on while CLK is low (N gate ckb, P gate cki)
*   M9..M12  master feedback tristate mb -> m  N 0.42 P 0.64  keeper, on while CLK is high (stack gates cki/mb, ckb/mb)
*   M13 M14  master inverter, m -> mb          N 0.42 P 0.64  drives the slave gate and the keeper gates
*   M15 M16  slave transmission gate mb <-> s  N 0.42 P 0.64  on while CLK is high (N gate cki, P gate ckb)
*   M17..M20 slave feedback tristate sb -> s   N 0.42 P 0.64  keeper, on while CLK is low (stack gates ckb/sb, cki/sb)
*   M21 M22  slave inverter, s -> sb           N 0.42 P 0.64  drives the keeper and the output stage
*   M23 M24  output inverter, sb -> Q          N 0.74 P 1.12  Q drives like a 1x cell (the kit's dfrbp_1 output stage)
* The N and P widths of the chain are one diffusion height each (0.42 / 0.64 um), so the keepers
* share the strip's width: the layout keeps its channel between the rows for the wiring.
.SUBCKT erla_tgff_1 Q CLK D VDD VSS
*.PININFO Q:O CLK:I D:I VDD:B VSS:B
M1 ckb CLK VSS VSS sg13_lv_nmos w=420n l=130n
M2 ckb CLK VDD VDD sg13_lv_pmos w=640n l=130n
M3 cki ckb VSS VSS sg13_lv_nmos w=420n l=130n
M4 cki ckb VDD VDD sg13_lv_pmos w=640n l=130n
M5 db D VSS VSS sg13_lv_nmos w=420n l=130n
M6 db D VDD VDD sg13_lv_pmos w=640n l=130n
M7 m ckb db VSS sg13_lv_nmos w=420n l=130n
M8 m cki db VDD sg13_lv_pmos w=640n l=130n
M9 m cki xn VSS sg13_lv_nmos w=420n l=130n
M10 xn mb VSS VSS sg13_lv_nmos w=420n l=130n
M11 m ckb xp VDD sg13_lv_pmos w=640n l=130n
M12 xp mb VDD VDD sg13_lv_pmos w=640n l=130n
M13 mb m VSS VSS sg13_lv_nmos w=420n l=130n
M14 mb m VDD VDD sg13_lv_pmos w=640n l=130n
M15 s cki mb VSS sg13_lv_nmos w=420n l=130n
M16 s ckb mb VDD sg13_lv_pmos w=640n l=130n
M17 s ckb yn VSS sg13_lv_nmos w=420n l=130n
M18 yn sb VSS VSS sg13_lv_nmos w=420n l=130n
M19 s cki yp VDD sg13_lv_pmos w=640n l=130n
M20 yp sb VDD VDD sg13_lv_pmos w=640n l=130n
M21 sb s VSS VSS sg13_lv_nmos w=420n l=130n
M22 sb s VDD VDD sg13_lv_pmos w=640n l=130n
M23 Q sb VSS VSS sg13_lv_nmos w=740n l=130n
M24 Q sb VDD VDD sg13_lv_pmos w=1.12u l=130n
.ENDS
