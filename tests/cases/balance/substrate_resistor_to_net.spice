* two matched devices, written for the tests of check/balance.tcl
.subckt pair OA OB GA GB S B
X0 OA GA S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 OB GB S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
Cw0 OA S 10f
Cw1 OB S 10f
Cw2 OA B 1f
Cw3 OB B 1f
Cw4 GA OA 1.5f
Cw5 GB OB 1.5f
Cw6 GA S 5f
Cw7 GB S 5f
R0 untied_substrate OB 1m
.ends pair
