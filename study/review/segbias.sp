* segment bias, @CORNER@ corner, no mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_@CORNER@
.temp @TEMPERATURE@
.param vin=@VIN@ vref=0.9 ibias=10u gate_start=@GATE_START@

Vin vin 0 {vin}
Vref vref 0 {vref}

* replica 0.27 um at IBIAS
Ia ra 0 {ibias}
Xra ra ga vin vin sg13_lv_pmos w=0.27u l=0.13u ng=1
* bounded, unbounded converged falsely
Ba ga 0 V = 0.5*v(vin)*(1 + tanh(2e4*(v(ra) - v(vref))))
Vsa sa 0 {vref}
Xsa sa ga vin vin sg13_lv_pmos w=40u l=0.13u ng=20

* replica one 2 um finger
Ib rb 0 {7.5*ibias}
Xrb rb gb vin vin sg13_lv_pmos w=2u l=0.13u ng=1
* bounded, unbounded converged falsely
Bb gb 0 V = 0.5*v(vin)*(1 + tanh(2e4*(v(rb) - v(vref))))
Vsb sb 0 {vref}
Xsb sb gb vin vin sg13_lv_pmos w=40u l=0.13u ng=20

.nodeset v(ga)={gate_start} v(gb)={gate_start} v(ra)=0.9 v(rb)=0.9
.save v(ga) v(gb) v(ra) v(rb) i(vsa) i(vsb)

.control
set num_threads=1
op
let vgon_a = v(ga)
let iseg_a = i(vsa)
let vgon_b = v(gb)
let iseg_b = i(vsb)
let vdrift_a = v(ra) - 0.9
echo "@PREFIX@.vgon_027 = $&vgon_a"
echo "@PREFIX@.iseg_027 = $&iseg_a"
echo "@PREFIX@.vgon_2u = $&vgon_b"
echo "@PREFIX@.iseg_2u = $&iseg_b"
echo "@PREFIX@.servo_err_027 = $&vdrift_a"
.endc
.end
