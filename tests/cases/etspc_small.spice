* ulsca_etspc_dff, small test netlist in the form that extraction writes
.subckt ulsca_etspc_dff D CLK QN VDD VSS
X1 s1 CLK VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.2p ps=2u w=0.3u l=0.3u pre_layout=0
X2 s1 D VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X3 VDD CLK s2 VDD sg13_lv_pmos ad=0.2p pd=2u as=0.5p ps=3u w=1.2u l=0.13u pre_layout=0
X4 VSS s1 s2 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.3u pre_layout=0
X5 QN s2 VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1.2u l=0.13u pre_layout=0
X6 VSS CLK QN VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.3u pre_layout=0
Cw0 QN s2 1e-15
Cw1 D VSS 0.5f
Cw2 s1 VSS 2e-15
Cw3 CLK s2 1e-15
Cw4 CLK VDD 3e-15
.ends ulsca_etspc_dff
