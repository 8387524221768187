* two-finger pair and a diode load, extracted by Magic (written for the merge tests)
.subckt pair inp out tail vdd vss
X0 tail inp out vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 out inp tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 out inp tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 tail inp out vss sg13_lv_nmos ad=0.53p pd=3.1u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 out out vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X5 out out vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X6 out inp tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X7 vss vss vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=129.47p ps=943.41u w=2u l=0.13u pre_layout=0
X8 inp out cap_cmim l=10u w=10u
Cw0 out vss 1.5e-15
Cw1 inp tail 2e-16
.ends pair
