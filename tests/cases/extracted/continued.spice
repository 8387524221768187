* a device whose parameters run on to a continuation line (written for the merge tests)
.subckt pair out vdd
X0 out out vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u
+ pre_layout=0
.ends pair
