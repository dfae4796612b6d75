* four units and a dummy in Magic's form: two bank units, one bit-0 unit, one bit-1 unit
.subckt dac_array VDDA GREF DREF G0 G1 D0 D1
X0 VDDA VDDA VDDA VDDA sg13_lv_pmos ad=55.5f pd=0.74u as=2.11339n ps=0.01798 w=0.15u l=11u pre_layout=0
X1 DREF GREF sb VDDA sg13_lv_pmos ad=0.1p pd=1.3u as=55.5f ps=0.74u w=0.15u l=11u pre_layout=0
X2 sb GREF VDDA VDDA sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=11u pre_layout=0
X3 DREF GREF sb VDDA sg13_lv_pmos ad=0.3p pd=1.5u as=55.5f ps=0.74u w=0.15u l=11u pre_layout=0
X4 sb GREF VDDA VDDA sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=11u pre_layout=0
X5 D0 G0 s0 VDDA sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=11u pre_layout=0
X6 s0 G0 VDDA VDDA sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=11u pre_layout=0
X7 D1 G1 s1 VDDA sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=11u pre_layout=0
X8 s1 G1 VDDA VDDA sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=11u pre_layout=0
Cw0 D0 D1 1.5e-13
Cw1 GREF VDDA 2.25e-13
Cw2 sb untied_substrate 6.7896e-16
Rfloat0 untied_substrate 0 1e15
.ends dac_array
