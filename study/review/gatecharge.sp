* segment turn-on charge into VGON, @CORNER@ corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_@CORNER@
.temp @TEMPERATURE@
.param vin=@VIN@ vgon=@VGON@ vref=0.9 tr=50p cdec=10p
.csparam vin={vin} vgon={vgon}

Vin vin 0 {vin}
Vmid mid 0 {vin/2}
Vgi gi 0 {vgon}
Vd d 0 {vref}

* kit inverter driver
.subckt slice in q vin d
Xp g in vin vin sg13_lv_pmos w=4u l=0.13u ng=2
Xn g in q 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xs d g vin vin sg13_lv_pmos w=40u l=0.13u ng=20
.ends

* ideal break-before-make switches
.model swm sw vt=0.1 vh=0 ron=50 roff=1e12
.subckt islice in q vin d mid
S1 g q in mid swm
S2 g vin mid in swm
Xs d g vin vin sg13_lv_pmos w=40u l=0.13u ng=20
.ends

* one turn-on, ideal switches
Vi1 in1 0 pulse(0 {vin} 1n {tr} {tr} 2.95n 20n)
X1 in1 q1 vin d mid islice
Vq1 q1 n1 0
C1 n1 vin {cdec}
R1 gi n1 1meg

* one turn-on, kit driver
Vi2 in2 0 pulse(0 {vin} 1n {tr} {tr} 2.95n 20n)
X2 in2 q2 vin d slice
Vq2 q2 n2 0
C2 n2 vin {cdec}
R2 gi n2 1meg

* seven slot inputs
Vi30 i30 0 pulse(0 {vin} 1.00n {tr} {tr} 20n 40n)
Vi31 i31 0 pulse(0 {vin} 2.25n {tr} {tr} 20n 40n)
Vi32 i32 0 pulse(0 {vin} 3.50n {tr} {tr} 20n 40n)
Vi33 i33 0 pulse(0 {vin} 4.75n {tr} {tr} 20n 40n)
Vi34 i34 0 pulse(0 {vin} 6.00n {tr} {tr} 20n 40n)
Vi35 i35 0 pulse(0 {vin} 7.25n {tr} {tr} 20n 40n)
Vi36 i36 0 pulse(0 {vin} 8.50n {tr} {tr} 20n 40n)

* seven turn-ons, kit driver
X30 i30 q3 vin d slice
X31 i31 q3 vin d slice
X32 i32 q3 vin d slice
X33 i33 q3 vin d slice
X34 i34 q3 vin d slice
X35 i35 q3 vin d slice
X36 i36 q3 vin d slice
Vq3 q3 n3 0
C3 n3 vin {cdec}
R3 gi n3 1meg

* seven turn-ons, ideal switches
X40 i30 q4 vin d mid islice
X41 i31 q4 vin d mid islice
X42 i32 q4 vin d mid islice
X43 i33 q4 vin d mid islice
X44 i34 q4 vin d mid islice
X45 i35 q4 vin d mid islice
X46 i36 q4 vin d mid islice
Vq4 q4 n4 0
C4 n4 vin {cdec}
R4 gi n4 1meg

.save v(n2) v(n3) v(n4) i(vq1) i(vq2) i(vq3)

.control
set num_threads=1
tran 1p 10.4n
meas tran q_ideal integ i(vq1) from=0.5n to=3.9n
meas tran q_on integ i(vq2) from=0.5n to=3.9n
meas tran q_off integ i(vq2) from=3.9n to=7.5n
meas tran q_seven integ i(vq3) from=0.5n to=10.4n
meas tran v0_on find v(n2) at=0.9n
meas tran v1_on find v(n2) at=3.9n
meas tran v0_kit find v(n3) at=0.9n
meas tran v1_kit find v(n3) at=10.4n
meas tran v0_ide find v(n4) at=0.9n
meas tran v1_ide find v(n4) at=10.4n
let dv_on = v1_on - v0_on
let dv_kit = v1_kit - v0_kit
let dv_ide = v1_ide - v0_ide
let cg_eff = q_ideal/(vin - vgon)
let dc_err = v0_kit - vgon
echo "@PREFIX@.q_ideal = $&q_ideal"
echo "@PREFIX@.cg_eff = $&cg_eff"
echo "@PREFIX@.q_on = $&q_on"
echo "@PREFIX@.q_off = $&q_off"
echo "@PREFIX@.dv_on = $&dv_on"
echo "@PREFIX@.q_seven = $&q_seven"
echo "@PREFIX@.dv_seven = $&dv_kit"
echo "@PREFIX@.dv_seven_ideal = $&dv_ide"
echo "@PREFIX@.vgon_dc_err = $&dc_err"
* decoupling for 10 mV
set ck1 = $&dv_kit
set ci1 = $&dv_ide
let ck = 10e-12*$ck1/10e-3
let ci = 10e-12*$ci1/10e-3
set ck = $&ck
set ci = $&ci
alter c3 = $ck
alter c4 = $ci
tran 1p 10.4n
meas tran v0_kit find v(n3) at=0.9n
meas tran v1_kit find v(n3) at=10.4n
meas tran v0_ide find v(n4) at=0.9n
meas tran v1_ide find v(n4) at=10.4n
let ck = $ck*(v1_kit - v0_kit)/10e-3
let ci = $ci*(v1_ide - v0_ide)/10e-3
set ck = $&ck
set ci = $&ci
alter c3 = $ck
alter c4 = $ci
tran 1p 10.4n
meas tran v0_kit find v(n3) at=0.9n
meas tran v1_kit find v(n3) at=10.4n
meas tran v0_ide find v(n4) at=0.9n
meas tran v1_ide find v(n4) at=10.4n
let dv_kit = v1_kit - v0_kit
let dv_ide = v1_ide - v0_ide
echo "@PREFIX@.c_hold = $ck"
echo "@PREFIX@.dv_seven_at_c_hold = $&dv_kit"
echo "@PREFIX@.c_hold_ideal = $ci"
echo "@PREFIX@.dv_seven_ideal_at_c_hold = $&dv_ide"
* cap_cmim at 1.5 fF/um2
let ak = $ck/1.5e-15
let ai = $ci/1.5e-15
let qs7 = tran1.q_seven/7
echo "@PREFIX@.q_seven_per_turn_on = $&qs7"
echo "@PREFIX@.c_hold_area_um2 = $&ak"
echo "@PREFIX@.c_hold_ideal_area_um2 = $&ai"
.endc
.end
