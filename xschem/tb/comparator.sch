v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMPARATOR} -40 -420 0 0 0.4 0.4 {}
C {comparator.sym} 700 -260 0 0 {name=xdut}
C {lab_pin.sym} 600 -300 0 0 {name=l1 sig_type=std_logic lab=clock}
C {lab_pin.sym} 600 -260 0 0 {name=l2 sig_type=std_logic lab=vref_input}
C {lab_pin.sym} 600 -220 0 0 {name=l3 sig_type=std_logic lab=sense_input}
C {lab_pin.sym} 800 -260 0 1 {name=l4 sig_type=std_logic lab=decision}
C {lab_pin.sym} 700 -340 0 1 {name=l5 sig_type=std_logic lab=vin}
C {gnd.sym} 700 -180 0 0 {name=g6 lab=0}
T {SUPPLY AND CLOCK} -40 -300 0 0 0.4 0.4 {}
C {vsource.sym} 0 -200 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 -230 0 0 {name=l7 sig_type=std_logic lab=vin}
C {gnd.sym} 0 -170 0 0 {name=g8 lab=0}
C {vsource.sym} 160 -200 0 0 {name=Vclock value="pulse(0 \{vdd\} 1n 50p 50p 1.2n 10n)" savecurrent=false}
C {lab_pin.sym} 160 -230 0 0 {name=l9 sig_type=std_logic lab=clock}
C {gnd.sym} 160 -170 0 0 {name=g10 lab=0}
T {VREF, 10 kOhm with 5 pF} -40 -40 0 0 0.4 0.4 {}
C {vsource.sym} 0 60 0 0 {name=Vreference value=\{reference\} savecurrent=false}
C {lab_pin.sym} 0 30 0 0 {name=l11 sig_type=std_logic lab=reference}
C {gnd.sym} 0 90 0 0 {name=g12 lab=0}
C {res.sym} 160 60 0 0 {name=Rreference value=10k m=1}
C {lab_pin.sym} 160 30 0 0 {name=l13 sig_type=std_logic lab=reference}
C {lab_pin.sym} 160 90 0 0 {name=l14 sig_type=std_logic lab=vref}
C {capa.sym} 320 60 0 0 {name=Creference value=5p m=1}
C {lab_pin.sym} 320 30 0 0 {name=l15 sig_type=std_logic lab=vref}
C {gnd.sym} 320 90 0 0 {name=g16 lab=0}
C {ammeter.sym} 480 60 0 0 {name=Vvref_probe savecurrent=false}
C {lab_pin.sym} 480 30 0 0 {name=l17 sig_type=std_logic lab=vref}
C {lab_pin.sym} 480 90 0 0 {name=l18 sig_type=std_logic lab=vref_input}
T {SENSE, 600 Ohm with 5 pF, led by the node's time constant} -40 180 0 0 0.4 0.4 {}
C {vsource.sym} 0 300 0 0 {name=Vtarget value="pwl(0 \{reference+30m\} 2.525n \{reference+30m\} 2.625n \{reference-1m\} 12.525n \{reference-1m\} 12.625n \{reference-1m\} 22.525n \{reference-1m\} 22.625n \{reference-1m\} 32.525n \{reference-1m\} 32.625n \{reference-1m\} 42.525n \{reference-1m\} 42.625n \{reference-1m\} 52.525n \{reference-1m\} 52.625n \{reference+1m\} 62.525n \{reference+1m\} 62.625n \{reference+1m\} 72.525n \{reference+1m\} 72.625n \{reference+1m\} 82.525n \{reference+1m\} 82.625n \{reference+1m\} 92.525n \{reference+1m\} 92.625n \{reference+1m\} 102.525n \{reference+1m\} 102.625n \{reference-3m\} 112.525n \{reference-3m\} 112.625n \{reference+3m\} 122.525n \{reference+3m\} 122.625n \{reference-10m\} 132.525n \{reference-10m\} 132.625n \{reference+10m\} 142.525n \{reference+10m\} 142.625n \{reference-30m\} 152.525n \{reference-30m\} 152.625n \{reference+30m\})" savecurrent=false}
C {lab_pin.sym} 0 270 0 0 {name=l19 sig_type=std_logic lab=target}
C {gnd.sym} 0 330 0 0 {name=g20 lab=0}
C {bsource.sym} 160 300 0 0 {name=Bsense VAR=V FUNC="v(target) + 3n * ddt(v(target))" m=1}
C {lab_pin.sym} 160 270 0 0 {name=l21 sig_type=std_logic lab=lead}
C {gnd.sym} 160 330 0 0 {name=g22 lab=0}
C {res.sym} 320 300 0 0 {name=Rsense value=600 m=1}
C {lab_pin.sym} 320 270 0 0 {name=l23 sig_type=std_logic lab=lead}
C {lab_pin.sym} 320 330 0 0 {name=l24 sig_type=std_logic lab=sense}
C {capa.sym} 480 300 0 0 {name=Csense value=5p m=1}
C {lab_pin.sym} 480 270 0 0 {name=l25 sig_type=std_logic lab=sense}
C {gnd.sym} 480 330 0 0 {name=g26 lab=0}
C {ammeter.sym} 640 300 0 0 {name=Vsense_probe savecurrent=false}
C {lab_pin.sym} 640 270 0 0 {name=l27 sig_type=std_logic lab=sense}
C {lab_pin.sym} 640 330 0 0 {name=l28 sig_type=std_logic lab=sense_input}
T {CYCLES} -40 520 0 0 0.4 0.4 {}
T {Each 10 ns cycle evaluates while the clock is high, from 1 ns on.
The target moves 0.25 ns after the clock falls, ramping in 100 ps.
sense - vref by cycle, in mV: +30, then -1 held for five cycles and +1 held for five (delay, wrong decisions, kickback, charge),
-3, +3, -10, +10, -30, +30 (delays).
Charges are taken in cycle 4 (deciding high) and cycle 9 (deciding low).} -40 560 0 0 0.3 0.3 {}
C {code_shown.sym} 1000 -420 0 0 {name=settings only_toplevel=false value=".param vdd=1.2 reference=0.9
.csparam supply=\{vdd\}
.csparam reference=\{reference\}
.lib cornerMOSlv.lib mos_tt
"}
T {signoff drops the .lib line and supplies the corner's models, temperature and vdd.} 1000 -460 0 0 0.3 0.3 {}
C {code_shown.sym} 1000 -260 0 0 {name=measurements only_toplevel=false value=".control
set num_threads=1
save v(clock) v(decision) v(vref) i(vsupply) i(vvref_probe) i(vsense_probe)
tran 5p 171n
let half = supply / 2

* MEASURES
* A measure that finds nothing keeps the value it had, so each starts at 1e30.
foreach name rise_1mv fall_1mv rise_3mv fall_3mv rise_10mv fall_10mv rise_30mv fall_30mv vref_highest vref_lowest vref_evaluation_low vref_reset_low vref_evaluation_high vref_reset_high sense_evaluation_low sense_reset_low sense_evaluation_high sense_reset_high supply_current
  let $name = 1e30
end
meas tran rise_1mv trig v(clock) val=$&half td=11n rise=1 targ v(decision) val=$&half td=11n rise=1
meas tran fall_1mv trig v(clock) val=$&half td=61n rise=1 targ v(decision) val=$&half td=61n fall=1
meas tran rise_3mv trig v(clock) val=$&half td=111n rise=1 targ v(decision) val=$&half td=111n rise=1
meas tran fall_3mv trig v(clock) val=$&half td=121n rise=1 targ v(decision) val=$&half td=121n fall=1
meas tran rise_10mv trig v(clock) val=$&half td=131n rise=1 targ v(decision) val=$&half td=131n rise=1
meas tran fall_10mv trig v(clock) val=$&half td=141n rise=1 targ v(decision) val=$&half td=141n fall=1
meas tran rise_30mv trig v(clock) val=$&half td=151n rise=1 targ v(decision) val=$&half td=151n rise=1
meas tran fall_30mv trig v(clock) val=$&half td=161n rise=1 targ v(decision) val=$&half td=161n fall=1
meas tran vref_highest max v(vref) from=21n to=111n
meas tran vref_lowest min v(vref) from=21n to=111n
meas tran vref_evaluation_low integ i(vvref_probe) from=91.025n to=92.275n
meas tran vref_reset_low integ i(vvref_probe) from=92.275n to=101.025n
meas tran vref_evaluation_high integ i(vvref_probe) from=41.025n to=42.275n
meas tran vref_reset_high integ i(vvref_probe) from=42.275n to=51.025n
meas tran sense_evaluation_low integ i(vsense_probe) from=91.025n to=92.275n
meas tran sense_reset_low integ i(vsense_probe) from=92.275n to=101.025n
meas tran sense_evaluation_high integ i(vsense_probe) from=41.025n to=42.275n
meas tran sense_reset_high integ i(vsense_probe) from=42.275n to=51.025n
meas tran supply_current avg i(vsupply) from=11n to=111n
foreach name rise_1mv fall_1mv rise_3mv fall_3mv rise_10mv fall_10mv rise_30mv fall_30mv vref_highest vref_lowest vref_evaluation_low vref_reset_low vref_evaluation_high vref_reset_high sense_evaluation_low sense_reset_low sense_evaluation_high sense_reset_high supply_current
  if $name gt 1e29
    echo Error: the measure $name found nothing
    quit 1
  end
end

* WRONG DECISIONS
* Cycles 1 to 5 of the 1 mV block must end high and cycles 6 to 10 low.
let wrong_decisions = 0
let cycle = 1
repeat 10
  let moment = 10.5n + 10n * cycle
  let held = 1e30
  meas tran held find v(decision) at=$&moment
  if held gt 1e29
    echo Error: no decision at $&moment s
    quit 1
  end
  if cycle le 5
    let right = held gt 0.9 * supply
  else
    let right = held lt 0.1 * supply
  end
  let wrong_decisions = wrong_decisions + 1 - right
  let cycle = cycle + 1
end

* FIGURES
let delay_rise_1mv_ps = 1e12 * rise_1mv
let delay_fall_1mv_ps = 1e12 * fall_1mv
let delay_1mv_ps = 1e12 * ((rise_1mv ge fall_1mv) * rise_1mv + (rise_1mv lt fall_1mv) * fall_1mv)
let delay_rise_3mv_ps = 1e12 * rise_3mv
let delay_fall_3mv_ps = 1e12 * fall_3mv
let delay_3mv_ps = 1e12 * ((rise_3mv ge fall_3mv) * rise_3mv + (rise_3mv lt fall_3mv) * fall_3mv)
let delay_rise_10mv_ps = 1e12 * rise_10mv
let delay_fall_10mv_ps = 1e12 * fall_10mv
let delay_10mv_ps = 1e12 * ((rise_10mv ge fall_10mv) * rise_10mv + (rise_10mv lt fall_10mv) * fall_10mv)
let delay_rise_30mv_ps = 1e12 * rise_30mv
let delay_fall_30mv_ps = 1e12 * fall_30mv
let delay_30mv_ps = 1e12 * ((rise_30mv ge fall_30mv) * rise_30mv + (rise_30mv lt fall_30mv) * fall_30mv)
let vref_evaluation_fc = 1e15 * (vref_evaluation_low + vref_evaluation_high) / 2
let vref_reset_fc = 1e15 * (vref_reset_low + vref_reset_high) / 2
let vref_decision_fc = 1e15 * (vref_evaluation_high - vref_evaluation_low)
let sense_evaluation_fc = 1e15 * (sense_evaluation_low + sense_evaluation_high) / 2
let sense_reset_fc = 1e15 * (sense_reset_low + sense_reset_high) / 2
let sense_decision_fc = 1e15 * (sense_evaluation_high - sense_evaluation_low)
let above = vref_highest - reference
let below = reference - vref_lowest
let kickback_mv = 1e3 * ((above ge below) * above + (above lt below) * below)
let vin_current_ua = -1e6 * supply_current
print delay_rise_1mv_ps delay_fall_1mv_ps delay_1mv_ps
print delay_rise_3mv_ps delay_fall_3mv_ps delay_3mv_ps
print delay_rise_10mv_ps delay_fall_10mv_ps delay_10mv_ps
print delay_rise_30mv_ps delay_fall_30mv_ps delay_30mv_ps
print kickback_mv wrong_decisions vin_current_ua
print vref_evaluation_fc vref_reset_fc vref_decision_fc
print sense_evaluation_fc sense_reset_fc sense_decision_fc
quit 0
.endc
"}
