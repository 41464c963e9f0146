v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMPARATOR} -40 -420 0 0 0.4 0.4 {}
C {comparator.sym} 700 -260 0 0 {name=xdut}
C {lab_pin.sym} 600 -350 0 0 {name=lp1 sig_type=std_logic lab=clock_input}
C {lab_pin.sym} 600 -330 0 0 {name=lp2 sig_type=std_logic lab=vref}
C {lab_pin.sym} 600 -310 0 0 {name=lp3 sig_type=std_logic lab=sense}
C {lab_pin.sym} 600 -290 0 0 {name=lp4 sig_type=std_logic lab=calibrate}
C {lab_pin.sym} 600 -270 0 0 {name=lp5 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 600 -250 0 0 {name=lp6 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 600 -230 0 0 {name=lp7 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 600 -210 0 0 {name=lp8 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 600 -190 0 0 {name=lp9 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 600 -170 0 0 {name=lp10 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 800 -260 0 1 {name=lp11 sig_type=std_logic lab=decision}
C {lab_pin.sym} 700 -390 0 1 {name=lp12 sig_type=std_logic lab=vin}
C {gnd.sym} 700 -130 0 0 {name=g6 lab=0}
T {CLOCK PIN, TRIM CODE AND CALIBRATE} -40 -760 0 0 0.4 0.4 {}
C {ammeter.sym} 160 -660 0 0 {name=Vclock_probe savecurrent=false}
C {lab_pin.sym} 160 -690 0 0 {name=lq1 sig_type=std_logic lab=clock}
C {lab_pin.sym} 160 -630 0 0 {name=lq2 sig_type=std_logic lab=clock_input}
C {vsource.sym} 320 -660 0 0 {name=Vcalibrate value=\{vdd*calibrate\} savecurrent=false}
C {lab_pin.sym} 320 -690 0 0 {name=lq3 sig_type=std_logic lab=calibrate}
C {gnd.sym} 320 -630 0 0 {name=gq4 lab=0}
C {vsource.sym} 480 -660 0 0 {name=Vtrim0 value="\{vdd*(floor(code/1) - 2*floor(code/2))\}" savecurrent=false}
C {lab_pin.sym} 480 -690 0 0 {name=lq10 sig_type=std_logic lab=trim0}
C {gnd.sym} 480 -630 0 0 {name=gq20 lab=0}
C {vsource.sym} 640 -660 0 0 {name=Vtrim1 value="\{vdd*(floor(code/2) - 2*floor(code/4))\}" savecurrent=false}
C {lab_pin.sym} 640 -690 0 0 {name=lq11 sig_type=std_logic lab=trim1}
C {gnd.sym} 640 -630 0 0 {name=gq21 lab=0}
C {vsource.sym} 800 -660 0 0 {name=Vtrim2 value="\{vdd*(floor(code/4) - 2*floor(code/8))\}" savecurrent=false}
C {lab_pin.sym} 800 -690 0 0 {name=lq12 sig_type=std_logic lab=trim2}
C {gnd.sym} 800 -630 0 0 {name=gq22 lab=0}
C {vsource.sym} 960 -660 0 0 {name=Vtrim3 value="\{vdd*(floor(code/8) - 2*floor(code/16))\}" savecurrent=false}
C {lab_pin.sym} 960 -690 0 0 {name=lq13 sig_type=std_logic lab=trim3}
C {gnd.sym} 960 -630 0 0 {name=gq23 lab=0}
C {vsource.sym} 1120 -660 0 0 {name=Vtrim4 value="\{vdd*(floor(code/16) - 2*floor(code/32))\}" savecurrent=false}
C {lab_pin.sym} 1120 -690 0 0 {name=lq14 sig_type=std_logic lab=trim4}
C {gnd.sym} 1120 -630 0 0 {name=gq24 lab=0}
C {vsource.sym} 1280 -660 0 0 {name=Vtrim5 value="\{vdd*(floor(code/32) - 2*floor(code/64))\}" savecurrent=false}
C {lab_pin.sym} 1280 -690 0 0 {name=lq15 sig_type=std_logic lab=trim5}
C {gnd.sym} 1280 -630 0 0 {name=gq25 lab=0}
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
T {SENSE, 600 Ohm with 5 pF, both returned to the target} -40 180 0 0 0.4 0.4 {}
C {vsource.sym} 0 300 0 0 {name=Vtarget value="pwl(0 \{reference+30m\} 2.525n \{reference+30m\} 2.625n \{reference+trial\})" savecurrent=false}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=target}
C {gnd.sym} 0 330 0 0 {name=g18 lab=0}
C {res.sym} 320 300 0 0 {name=Rsense value=600 m=1}
C {lab_pin.sym} 320 270 0 0 {name=l21 sig_type=std_logic lab=target}
C {lab_pin.sym} 320 330 0 0 {name=l22 sig_type=std_logic lab=sense}
C {capa.sym} 480 300 0 0 {name=Csense value=5p m=1}
C {lab_pin.sym} 480 270 0 0 {name=l23 sig_type=std_logic lab=sense}
C {lab_pin.sym} 480 330 0 0 {name=l24 sig_type=std_logic lab=target}
T {COMPARISON} -40 520 0 0 0.4 0.4 {}
T {Each comparison starts from the operating point with the clock low.
The first evaluation, at 1 ns, sees sense - vref = +30 mV and decides low.
The second, at 6 ns, sees the trial value, and the held decision is read at 8.5 ns.
sense follows the target exactly, while a kick sees 600 Ohm in parallel with 5 pF.
The offset is the trial value at which the decision flips, searched from -96 mV to +96 mV and halved 13 times, down to 23 uV.} -40 560 0 0 0.3 0.3 {}
C {code_shown.sym} 1000 -420 0 0 {name=settings only_toplevel=false value=".param vdd=1.2 reference=0.9 code=32 calibrate=0 max_step=10p trial=0
.csparam supply=\{vdd\}
.csparam max_step=\{max_step\}
.lib cornerMOSlv.lib mos_tt
"}
T {signoff drops the .lib line and supplies the corner's models, temperature, vdd and mismatch.} 1000 -460 0 0 0.3 0.3 {}
C {code_shown.sym} 1000 -260 0 0 {name=measurements only_toplevel=false value=".control
set num_threads=1
save v(decision)

* BISECTION
* Attempts 0 and 1 try the ends of the range, the others halve it.
let lower = -96m
let upper = 96m
let attempt = 0
repeat 15
  if attempt eq 0
    let trial = lower
  else
    if attempt eq 1
      let trial = upper
    else
      let trial = (lower + upper) / 2
    end
  end
  alterparam trial = $&trial
  reset
  tran $&max_step 9n 0 $&max_step
  let held = 1e30
  meas tran held find v(decision) at=8.5n
  if held gt 1e29
    echo Error: no decision at a trial of $&trial V
    quit 1
  end
  if (held gt 0.1 * supply) and (held lt 0.9 * supply)
    if attempt lt 2
      echo Error: the decision is unresolved at an end of the search range ($&trial V)
      quit 1
    end
* Inside the range a decision left unresolved puts the trial on the threshold.
    let lower = trial
    let upper = trial
    break
  end
  let high = held gt 0.5 * supply
  if attempt eq 0
    if high eq 0
      echo Error: the decision is still low at the bottom of the search range ($&trial V)
      quit 1
    end
  end
  if attempt eq 1
    if high
      echo Error: the decision is still high at the top of the search range ($&trial V)
      quit 1
    end
  end
  if attempt ge 2
    if high
      let lower = trial
    else
      let upper = trial
    end
  end
  let attempt = attempt + 1
  destroy all
end

* FIGURES
let offset_mv = 1e3 * (lower + upper) / 2
print offset_mv
quit 0
.endc
"}
