* ulsca_div23_merged: merged-NOR TSPC 2/3 prescaler, constant widths, MC = 1 divides by 2, MC = 0 by 3
* S3 = Q1 and not MC, Q2 samples NOR(S3, Q2), D1 = OUT = not Q2
.SUBCKT ulsca_div23_merged CLK MC OUT VDD VSS
*.PININFO CLK:I MC:I OUT:O VDD:B VSS:B
* flip-flop 1: D1 = OUT, output S3
MP11 P1A OUT VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MP12 S1A CLK P1A VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN11 S1A OUT VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MP13 S2A CLK VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN12 S2A S1A N2A VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MN13 N2A CLK VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MP14 S3 S2A VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN14 S3 CLK N3A VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MN15 N3A S2A VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
* embedded NOR: MC pulls S3 low
MN16 S3 MC VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
* flip-flop 2: stage 1 is NOR(S3, Q2), output Q2
MP21 P1B S3 VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MP22 P2B Q2 P1B VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MP23 S1B CLK P2B VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN21 S1B S3 VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MN22 S1B Q2 VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MP24 S2B CLK VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN23 S2B S1B N2B VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MN24 N2B CLK VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MP25 Q2 S2B VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN25 Q2 CLK N3B VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MN26 N3B S2B VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
* output inverter: OUT = not Q2
MP51 OUT Q2 VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN51 OUT Q2 VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
.ENDS
