* pair, extracted by Magic
.subckt pair IN OUT VDD VSS
X0 OUT IN VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X1 VSS IN OUT VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 OUT IN VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 VSS IN OUT VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 OUT IN VDD VDD sg13_lv_pmos ad=1.6p pd=9u as=2.8p ps=16u w=4u l=0.15u pre_layout=0
X5 VDD IN OUT VDD sg13_lv_pmos ad=2.8p pd=16u as=1.6p ps=9u w=4u l=0.15u pre_layout=0
X6 OUT VSS cap_cmim w=5u l=5u
Cw0 OUT VSS 1.5e-15
Cw1 IN OUT 2.5e-16
.ends pair
