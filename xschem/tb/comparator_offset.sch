v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMPARATOR} -40 -420 0 0 0.4 0.4 {}
C {comparator.sym} 700 -260 0 0 {name=xdut}
C {lab_pin.sym} 600 -300 0 0 {name=l1 sig_type=std_logic lab=clock}
C {lab_pin.sym} 600 -260 0 0 {name=l2 sig_type=std_logic lab=vref}
C {lab_pin.sym} 600 -220 0 0 {name=l3 sig_type=std_logic lab=sense}
C {lab_pin.sym} 800 -260 0 1 {name=l4 sig_type=std_logic lab=decision}
C {lab_pin.sym} 700 -340 0 1 {name=l5 sig_type=std_logic lab=vin}
C {gnd.sym} 700 -180 0 0 {name=g6 lab=0}
T {SUPPLY AND CLOCK} -40 -300 0 0 0.4 0.4 {}
C {vsource.sym} 0 -200 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 -230 0 0 {name=l7 sig_type=std_logic lab=vin}
C {gnd.sym} 0 -170 0 0 {name=g8 lab=0}
C {vsource.sym} 160 -200 0 0 {name=Vclock value="pulse(0 \{vdd\} 1n 50p 50p 1.2n 5n)" savecurrent=false}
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
T {SENSE, 600 Ohm with 5 pF, led by the node's time constant} -40 180 0 0 0.4 0.4 {}
C {vsource.sym} 0 300 0 0 {name=Vtarget value="pwl(0 \{reference+30m\} 2.525n \{reference+30m\} 2.625n \{reference+trial\})" savecurrent=false}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=target}
C {gnd.sym} 0 330 0 0 {name=g18 lab=0}
C {bsource.sym} 160 300 0 0 {name=Bsense VAR=V FUNC="v(target) + 3n * ddt(v(target))" m=1}
C {lab_pin.sym} 160 270 0 0 {name=l19 sig_type=std_logic lab=lead}
C {gnd.sym} 160 330 0 0 {name=g20 lab=0}
C {res.sym} 320 300 0 0 {name=Rsense value=600 m=1}
C {lab_pin.sym} 320 270 0 0 {name=l21 sig_type=std_logic lab=lead}
C {lab_pin.sym} 320 330 0 0 {name=l22 sig_type=std_logic lab=sense}
C {capa.sym} 480 300 0 0 {name=Csense value=5p m=1}
C {lab_pin.sym} 480 270 0 0 {name=l23 sig_type=std_logic lab=sense}
C {gnd.sym} 480 330 0 0 {name=g24 lab=0}
T {COMPARISON} -40 520 0 0 0.4 0.4 {}
T {Each comparison starts from the operating point with the clock low.
The first evaluation, at 1 ns, sees sense - vref = +30 mV and decides low.
The second, at 6 ns, sees the trial value, and the held decision is read at 8.5 ns.
The offset is the trial value at which the decision flips, halved down to 31 uV.} -40 560 0 0 0.3 0.3 {}
C {code_shown.sym} 1000 -420 0 0 {name=settings only_toplevel=false value=".param vdd=1.2 reference=0.9 trial=0
.csparam supply=\{vdd\}
.lib cornerMOSlv.lib mos_tt
"}
T {signoff drops the .lib line and supplies the corner's models, temperature, vdd and mismatch.} 1000 -460 0 0 0.3 0.3 {}
C {code_shown.sym} 1000 -260 0 0 {name=measurements only_toplevel=false value=".control
set num_threads=1
save v(decision)

* BISECTION
* Steps 0 and 1 try the ends of the range, the others halve it.
let lower = -32m
let upper = 32m
let step = 0
repeat 13
  if step eq 0
    let trial = lower
  else
    if step eq 1
      let trial = upper
    else
      let trial = (lower + upper) / 2
    end
  end
  alterparam trial = $&trial
  reset
  tran 10p 9n
  let held = 1e30
  meas tran held find v(decision) at=8.5n
  if held gt 1e29
    echo Error: no decision at a trial of $&trial V
    quit 1
  end
  if (held gt 0.1 * supply) and (held lt 0.9 * supply)
    if step lt 2
      echo Error: the decision is unresolved at an end of the search range ($&trial V)
      quit 1
    end
* Inside the range a decision left unresolved puts the trial on the threshold.
    let lower = trial
    let upper = trial
    break
  end
  let high = held gt 0.5 * supply
  if step eq 0
    if high eq 0
      echo Error: the decision is still low at the bottom of the search range ($&trial V)
      quit 1
    end
  end
  if step eq 1
    if high
      echo Error: the decision is still high at the top of the search range ($&trial V)
      quit 1
    end
  end
  if step ge 2
    if high
      let lower = trial
    else
      let upper = trial
    end
  end
  let step = step + 1
  destroy all
end

* FIGURES
let offset_mv = 1e3 * (lower + upper) / 2
print offset_mv
quit 0
.endc
"}
