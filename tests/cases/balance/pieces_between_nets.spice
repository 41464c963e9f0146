* two matched devices with wire resistance, written for the tests of check/balance.tcl
.subckt pair OA OB GA GB S B
X0 OA__1 GA S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 OB__1 GB S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
R0 OA OA__1 12.5
R1 OB OB__1 12.5
R2 OA__1 OB__1 1k
Cw0 OA S 4f
Cw1 OA__1 S 6f
Cw2 OB__1 S 10f
Cw3 OA B 1f
Cw4 OB B 1f
Cw5 GA OA__1 1.5f
Cw6 GB OB 1.5f
Cw7 GA S 5f
Cw8 GB S 5f
.ends pair
