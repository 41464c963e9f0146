* The sense input climbs by one step per clock cycle, and the offset lies
* between the last cycle that decides high and the first that decides low.
* Both inputs come from ideal sources, since through the bench's networks
* the kicks of a long run of equal decisions would add up on vref.
xdut clock vref sense decision vin 0 comparator
Vsupply vin 0 {vdd}
Vclock clock 0 pulse(0 {vdd} 1n 50p 50p 1.2n 5n)
Vreference vref 0 {reference}
Vsense sense 0 pwl(0 {reference+first} 1n {reference+first} {1n+cycles*5n} {reference+first+cycles*step})
.param vdd=1.2 reference=0.9 first=-8m step=0.2m cycles=80
.csparam supply={vdd}
.csparam reference={reference}
.csparam first={first}
.csparam step={step}
.csparam cycles={cycles}
.control
set num_threads=1
save v(decision)
let stop = 1n + (cycles + 1) * 5n
tran 10p $&stop
let last_high = -1
let first_low = -1
let flips = 0
let previous = 1
let cycle = 0
repeat $&cycles
  let moment = 1n + 5n * cycle + 4n
  let held = 1e30
  meas tran held find v(decision) at=$&moment
  if held gt 1e29
    echo Error: no decision at $&moment s
    quit 1
  end
  let high = held gt 0.5 * supply
  if high ne previous
    let flips = flips + 1
  end
  if high
    let last_high = cycle
  else
    if first_low lt 0
      let first_low = cycle
    end
  end
  let previous = high
  let cycle = cycle + 1
end
if first_low lt 1
  echo Error: the decision never went from high to low on the ramp
  quit 1
end
* Each cycle compares the value of sense at its clock edge.
let crossing = first + step * (first_low - 0.5) + step * 0.005
let ramp_offset_mv = 1e3 * crossing
print ramp_offset_mv flips last_high first_low
quit 0
.endc
