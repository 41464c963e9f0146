.param standin_offset=0 standin_hysteresis=0 standin_polarity=1 standin_trim_step=0
.param standin_rise=300p standin_fall=300p standin_high=1 standin_undecided=0
.param standin_vref_kick=0 standin_vref_kick_high=0 standin_sense_kick=0
.param standin_clock_capacitance=0 standin_clock_low_current=0 standin_clock_high_current=0
.subckt comparator clock vref sense decision trim0 trim1 trim2 trim3 trim4 trim5 calibrate VIN VSS
* Lossless lines delay the clock, so the decision crosses half of VIN
* exactly standin_rise or standin_fall after the clock does.
Bclock copy VSS V = v(clock, VSS)
Tsample copy VSS clock_sample VSS Z0=50 TD=100p
Rsample clock_sample VSS 50
Trise copy VSS clock_rise VSS Z0=50 TD={standin_rise}
Rrise clock_rise VSS 50
Tfall copy VSS clock_fall VSS Z0=50 TD={standin_fall}
Rfall clock_fall VSS 50
* Each step of the trim code from its middle, 32, moves the offset by
* standin_trim_step, and calibrate high puts both inputs on vref.
Btrim_code trim_code VSS V = (v(trim0, VSS) > 0.5 * v(VIN, VSS)) + 2 * (v(trim1, VSS) > 0.5 * v(VIN, VSS))
+ + 4 * (v(trim2, VSS) > 0.5 * v(VIN, VSS)) + 8 * (v(trim3, VSS) > 0.5 * v(VIN, VSS))
+ + 16 * (v(trim4, VSS) > 0.5 * v(VIN, VSS)) + 32 * (v(trim5, VSS) > 0.5 * v(VIN, VSS))
Bthreshold threshold VSS V = {standin_offset} + {standin_trim_step} * (v(trim_code, VSS) - 32)
Bdifference difference VSS V = (v(calibrate, VSS) > 0.5 * v(VIN, VSS)) ? 0 : {standin_polarity} * v(sense, vref)
Bwant want VSS V = ((v(state, VSS) > 0.5 * v(VIN, VSS))
+ ? (v(difference, VSS) < v(threshold, VSS) + {standin_hysteresis})
+ : (v(difference, VSS) < v(threshold, VSS) - {standin_hysteresis})) ? v(VIN, VSS) : 0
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
Bdecision decision VSS V = (abs(v(difference, VSS) - v(threshold, VSS)) < {standin_undecided})
+ ? 0.5 * v(VIN, VSS) : {standin_high} * v(state, VSS)
* charge taken while the clock is high
Bvref vref VSS I = ({standin_vref_kick} + {standin_vref_kick_high} * (v(want, VSS) > 0.5 * v(VIN, VSS)))
+ * (v(clock, VSS) > 0.5 * v(VIN, VSS))
Bsense sense VSS I = {standin_sense_kick} * (v(clock, VSS) > 0.5 * v(VIN, VSS))
* charge taken at the clock pin, the high current only in evaluations deciding high
Cclock clock VSS {standin_clock_capacitance}
Bclock_pin clock VSS I = (v(clock, VSS) > 0.5 * v(VIN, VSS))
+ ? {standin_clock_high_current} * (v(want, VSS) > 0.5 * v(VIN, VSS)) : {standin_clock_low_current}
.ends
