.SUBCKT ulsca_tspc_dff D CLK QN VDD VSS
MP1 p1 D VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u
MP2 S1 CLK p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u
MN1 S1 D VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u
MP3 S2 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u
MN2 S2 S1 n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u
MN3 n2 CLK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u
MP4 QN S2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u
MN4 QN CLK n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u
.ENDS
