* ulsca_etspc_dff: positive-edge E-TSPC flip-flop, QN = not D after a rising CLK edge
.SUBCKT ulsca_etspc_dff D CLK QN VDD VSS
*.PININFO D:I CLK:I QN:O VDD:B VSS:B
* stage 1, NMOS stronger (2.8 : 1 drive)
MP1 S1 CLK VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.3u
MN1 S1 D VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u
* stage 2, PMOS stronger (5.2 : 1 drive)
MP2 S2 CLK VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN2 S2 S1 VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.3u
* stage 3, PMOS stronger (5.2 : 1 drive)
MP3 QN S2 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN3 QN CLK VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.3u
.ENDS
