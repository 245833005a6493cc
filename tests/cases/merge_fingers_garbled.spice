* case_cell, extracted by Magic
.subckt case_cell VDD VSS A Y
X0 Y A VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1x l=0.13u pre_layout=0
Cw0 A Y 1.5e-16
.ends case_cell
