.param standin_offset=0 standin_hysteresis=0 standin_polarity=1
.param standin_rise=300p standin_fall=300p standin_high=1 standin_undecided=0
.param standin_vref_kick=0 standin_vref_kick_high=0 standin_sense_kick=0
.subckt comparator clock vref sense decision VIN VSS
* Lossless lines delay the clock, so the decision crosses half of VIN
* exactly standin_rise or standin_fall after the clock does.
Bclock copy VSS V = v(clock, VSS)
Tsample copy VSS clock_sample VSS Z0=50 TD=100p
Rsample clock_sample VSS 50
Trise copy VSS clock_rise VSS Z0=50 TD={standin_rise}
Rrise clock_rise VSS 50
Tfall copy VSS clock_fall VSS Z0=50 TD={standin_fall}
Rfall clock_fall VSS 50
Bwant want VSS V = ((v(state, VSS) > 0.5 * v(VIN, VSS))
+ ? ({standin_polarity} * v(sense, vref) < {standin_offset + standin_hysteresis})
+ : ({standin_polarity} * v(sense, vref) < {standin_offset - standin_hysteresis})) ? v(VIN, VSS) : 0
* The sample takes want in the first 100 ps of the evaluation, and the state
* takes the sample when its delayed clock rises, each with a 1 ps time constant.
Bsample VSS sample I = (v(want, VSS) - v(sample, VSS))
+ * (v(clock, VSS) > 0.5 * v(VIN, VSS)) * (v(clock_sample, VSS) < 0.5 * v(VIN, VSS))
Csample sample VSS 1p
Rsample_leak sample VSS 1T
Bstate VSS state I = (v(sample, VSS) - v(state, VSS)) * ((v(sample, VSS) > 0.5 * v(VIN, VSS))
+ ? (v(clock_rise, VSS) > 0.5 * v(VIN, VSS)) : (v(clock_fall, VSS) > 0.5 * v(VIN, VSS)))
Cstate state VSS 1p
Rstate_leak state VSS 1T
* Within standin_undecided of the threshold the decision stays at half of VIN.
Bdecision decision VSS V = (abs({standin_polarity} * v(sense, vref) - {standin_offset}) < {standin_undecided})
+ ? 0.5 * v(VIN, VSS) : {standin_high} * v(state, VSS)
* charge taken while the clock is high
Bvref vref VSS I = ({standin_vref_kick} + {standin_vref_kick_high} * (v(want, VSS) > 0.5 * v(VIN, VSS)))
+ * (v(clock, VSS) > 0.5 * v(VIN, VSS))
Bsense sense VSS I = {standin_sense_kick} * (v(clock, VSS) > 0.5 * v(VIN, VSS))
.ends
