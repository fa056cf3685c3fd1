* ulsca_div23_conv: conventional TSPC 2/3 prescaler, MC = 1 divides by 2, MC = 0 by 3
* OUT = not Q2, D1 = OUT, N1 = NOR(Q1, MC), D2 = NOR(OUT, N1)
.SUBCKT ulsca_div23_conv CLK MC OUT VDD VSS
*.PININFO CLK:I MC:I OUT:O VDD:B VSS:B
* flip-flop 1: D1 = OUT, Q1
MP11 P1A OUT VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MP12 S1A CLK P1A VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN11 S1A OUT VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MP13 S2A CLK VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN12 S2A S1A N2A VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MN13 N2A CLK VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MP14 Q1 S2A VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN14 Q1 CLK N3A VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MN15 N3A S2A VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
* NOR1: N1 = NOR(Q1, MC)
MP31 X1 Q1 VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MP32 N1 MC X1 VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN31 N1 Q1 VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MN32 N1 MC VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
* NOR2: D2 = NOR(OUT, N1)
MP41 X2 OUT VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MP42 D2 N1 X2 VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN41 D2 OUT VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MN42 D2 N1 VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
* flip-flop 2: D2, Q2
MP21 P1B D2 VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MP22 S1B CLK P1B VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN21 S1B D2 VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MP23 S2B CLK VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN22 S2B S1B N2B VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MN23 N2B CLK VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MP24 Q2 S2B VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN24 Q2 CLK N3B VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
MN25 N3B S2B VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
* output inverter: OUT = not Q2
MP51 OUT Q2 VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u
MN51 OUT Q2 VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u
.ENDS
