* case_cell, extracted by Magic
.subckt case_cell VDD VSS A B Y
X0 Y A VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1.5u w=1u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u
+ as=0.3p ps=2u w=2u l=0.13u ng=2 pre_layout=0
X3 Y B VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X4 Y B VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X5 Y A VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X6 A B rppd l=3.9u w=2u b=0
X7 Y VSS cap_cmim l=11.7u w=11.7u
Cw0 A Y 1.5e-16
Cw1 Y VSS 2.25e-15
.ends case_cell
