* segment bias mismatch, @REPLICA_WIDTH@ replica, @CORNER@ corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_@CORNER@_mismatch
.temp @TEMPERATURE@
.param vin=@VIN@ vref=0.9 ibias=10u wr=@REPLICA_WIDTH@ lr=0.13u mirror=@MIRROR@ gate_start=@GATE_START@

Vin vin 0 {vin}
Vref vref 0 {vref}

* replica at mirror x IBIAS
Ir r 0 {mirror*ibias}
Xr r g vin vin sg13_lv_pmos w={wr} l={lr} ng=1
* bounded, unbounded converged falsely
Bs g 0 V = 0.5*v(vin)*(1 + tanh(2e4*(v(r) - v(vref))))

* kit threshold sigma, replica
Vk kdvt 0 {sg13g2_lv_pmos_delvto_mm/sqrt(wr*lr*1e12)}

* ideal segment
Vs s 0 {vref}
Xs s g vin vin sg13_lv_pmos w=40u l=0.13u ng=20 mm_ok=0

* segment with own mismatch
Vm m 0 {vref}
Xm m g vin vin sg13_lv_pmos w=40u l=0.13u ng=20

.nodeset v(g)={gate_start} v(r)=0.9
.save v(g) v(kdvt) i(vs) i(vm)

.control
set num_threads=1
let nmc = 1000
let seed0 = @SEED@
set curplot = new
set scratch = $curplot
let vg = vector(nmc)
let iseg = vector(nmc)
let isegm = vector(nmc)
op
let dvt = v(kdvt)
set dvt = $&dvt
setplot $scratch
let k = 0
dowhile k < nmc
  let sd = seed0 + k
  setseed $&sd
  reset
  op
  set dt = $curplot
  setplot $scratch
  let vg[k] = {$dt}.v(g)
  let iseg[k] = {$dt}.i(vs)
  let isegm[k] = {$dt}.i(vm)
  destroy $dt
  let k = k + 1
end
wrdata samples.txt vg iseg isegm
let vg_mean = mean(vg)
let vg_sd = stddev(vg)
let i_mean = mean(iseg)
let i_sd = stddev(iseg)
let i_m3 = i_mean - 3*i_sd
let i_min = vecmin(iseg)
let i_rel = i_sd/i_mean
let sens = i_rel/vg_sd
let im_mean = mean(isegm)
let im_sd = stddev(isegm)
let im_m3 = im_mean - 3*im_sd
echo "@PREFIX@.samples = $&nmc"
echo "@PREFIX@.replica_dvt_sigma_kit = $dvt"
echo "@PREFIX@.vgon_mean = $&vg_mean"
echo "@PREFIX@.vgon_sigma = $&vg_sd"
echo "@PREFIX@.iseg_mean = $&i_mean"
echo "@PREFIX@.iseg_sigma = $&i_sd"
echo "@PREFIX@.iseg_sigma_rel = $&i_rel"
echo "@PREFIX@.iseg_minus3sigma = $&i_m3"
echo "@PREFIX@.iseg_rel_per_vgon = $&sens"
echo "@PREFIX@.iseg_min = $&i_min"
echo "@PREFIX@.iseg_both_mean = $&im_mean"
echo "@PREFIX@.iseg_both_sigma = $&im_sd"
echo "@PREFIX@.iseg_both_minus3sigma = $&im_m3"
.endc
.end
