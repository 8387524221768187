* an instance that already carries m (written for the merge tests)
.subckt pair out vdd
X0 out out vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u m=2
.ends pair
