.SUBCKT ulsca_tspc_dff D CLK QN VDD VSS
MP1 p1 D VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u
MN1 S1 D VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
