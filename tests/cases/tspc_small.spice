* ulsca_tspc_dff, small test netlist in the form that extraction writes
.subckt ulsca_tspc_dff D CLK QN VDD VSS
X0 p1 D VDD VDD sg13_lv_pmos ad=0.4p pd=2u as=0.6p ps=3u w=1u l=0.13u pre_layout=0
X1 s1 CLK p1 VDD sg13_lv_pmos ad=0.6p pd=3u as=0.4p ps=2u w=1u l=0.13u pre_layout=0
X2 VDD s2 QN VDD sg13_lv_pmos ad=0.4p pd=2u as=0.6p ps=3u w=1u l=0.13u pre_layout=0
X3 s2 CLK VDD VDD sg13_lv_pmos ad=0.6p pd=3u as=0.4p ps=2u w=1u l=0.13u pre_layout=0
X4 n2 CLK VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=1.5u w=0.7u l=0.13u pre_layout=0
X5 VSS D s1 VSS sg13_lv_nmos ad=0.3p pd=1.5u as=0.4p ps=2.5u w=0.7u l=0.13u pre_layout=0
X6 s2 s1 n2 VSS sg13_lv_nmos ad=0.4p pd=2.5u as=0.1p ps=1u w=0.7u l=0.13u pre_layout=0
X7 n3 s2 VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.4p ps=2.5u w=0.7u l=0.13u pre_layout=0
X8 QN CLK n3 VSS sg13_lv_nmos ad=0.4p pd=2.5u as=0.1p ps=1u w=0.7u l=0.13u pre_layout=0
Cw0 QN s2 0.5f
Cw1 s1 VSS 1f
.ends ulsca_tspc_dff
