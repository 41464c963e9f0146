Design review
=============

The plan of the regulator was read by three reviewers, each looking for one kind of failure: ordinary operation, limits and mode changes, and budgets. The table below keeps each finding in our words with the test or run that covers it. A finding whose part is not built yet names the part, and that part's row stays in ``signoff/pending`` until the covering run exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - DR1
     - With 1.3 ns from sampling to the segment change, three loop models gave 33 mV to 42 mV of ripple at 5 mA even with 2 ns to 4 ns of lead.
     - high
     - A loop delay budget of 0.5 ns from the P[k] edge to half the segment current change, a comparator row of 0.6 ns at 1 mV, and the lead taken from the segment count.
     - The loop study's delay sweep (doc/loop_study.md, runs ``loop_delay_*``): with bounded segments and the count lead, and no offsets, the ripple stays at 16.6 mV or less up to 1.0 ns of loop delay at 5 mA and 10 mA at every corner, and reaches 17.6 mV to 23.6 mV at 1.5 ns. The 0.5 ns budget stands, split as 0.4 ns for the comparator to its held decision at 5 mV and 0.1 ns for the driver and the segment. The slice bench row slice_delay_5mv (open:cell:slice) and the extracted ripple bench (open:cell:dldo) are not built yet.
   * - DR2
     - VGON decoupled to VSS lets a 10 ns VIN step move every segment's gate-source voltage, so VOUT leaves the 100 mV window within about 30 ns.
     - high
     - VGON decoupling between VIN and VGON, an OTA output range of 0.15 V to 0.70 V, recovery within 100 ns, and the OTA's current in the quiescent budget.
     - The loop study's line step at 5 mA with VGON decoupled to VIN and the OTA limited to 65 uA (runs ``line_step_*``): VOUT moves by at most 8.3 mV and never leaves the 25 mV band, and VGON is still 33 mV to 102 mV from its new target 20 ns after a step. The segbias bench with VIN steps (open:cell:segbias) and the line step bench of the top level (dldo:spec:line_step_deviation) are not built yet.
   * - DR3
     - An eight-flop ring with one inverted bit can lock at all zeros after an uneven reset release, and no comparator fires again.
     - high
     - A Johnson counter that corrects itself within one frame, RST_N synchronised by two flops onto one release net, and release held until the bias is ready.
     - The start-up bench sweeping the release over one CLK period in 10 ps steps, and the phasegen bench from every start state (open:cell:phasegen). Not built yet.
   * - DR4
     - No budget held the mean output, and a passive lead multiplies each comparator offset by (R1 + R2)/R2. One sample of 40 reached +31 mV at 0.5 mA.
     - high
     - A DC budget of 30 mV at 3 sigma at VOUT, a lead with unity DC gain, the row mean_output_0p5ma and the 40-sample release run at 0.5, 5 and 10 mA.
     - The loop study's 40 offset sets (runs ``offsets_*``, ``own_*``): at 0.5 mA the mean reaches 908.4 mV over the sets with 3.45 mV of sigma and +14.3 mV from 900 mV at 3 sigma, and +19.3 mV with 5 mV of sigma, since VOUT follows the highest threshold. At 10 mA the worst at 3 sigma is -8.9 mV. The lead from the segment count has unity DC gain, so no offset is multiplied. The rows mean_output_0p5ma and mean_output_mc and the dldo_mc rows (open:run:mc40) wait for the top level.
   * - DR5
     - A 300 uA quiescent budget did not add up once eight flops at 800 MHz and the CLK pin were counted.
     - medium
     - An itemised budget of 245 uA with a four-flop Johnson counter, a replica that carries IBIAS, and efficiency_1ma left as a stretch row.
     - The phasegen bench of VIN and CLK current (open:cell:phasegen) and the efficiency bench split by sub-block (dldo:spec:efficiency_10ma). Not built yet.
   * - DR6
     - The limit cycle drifts over hundreds of nanoseconds, so a 150 ns window read 27.8 mV where 2.2 us read 32.7 mV.
     - medium
     - A ripple window of at least two periods of the slowest limit cycle, the largest peak to peak over the settled window, and each short bench held against a 2 us run at every corner.
     - The loop study's 2 us runs at every corner and load (``corners_*_budget``): the slowest limit cycle has a period of up to 100 ns, but the cycle drifts, and a 300 ns window reads as little as 76% of the 2 us ripple. Only a 1.5 us window reads within 10% everywhere, so that is the shortest window a CI ripple bench may use. The 2 us runs meet every limit themselves. The short against long comparison on the extracted top level comes with the ripple bench (open:cell:dldo).
   * - DR7
     - CI time assumed an extraction slowdown near 1.25 without measuring it.
     - high if the slowdown exceeds 1.4
     - Measure the slowdown on the extracted comparator and slice first, and record each bench's wall time.
     - Measured on the comparator bench, one thread each: the extracted layout with wire resistance takes 6.4 times the schematic's wall time at tt, and capacitance alone 2.6 times (the run record gives every corner). CI keeps wire resistance, as the specification asks, and is sized from these figures.
   * - DR8
     - The sizing sheet's acceptance, ngspice within 2x of I_seg T/(N C), cannot pass: the formula gives 1.9 mV where the loop models give 15 mV to 42 mV.
     - medium
     - Keep the formula and its test at three corners as a listed miss with the measured ratio, with the loop model's figure beside it.
     - The sizing sheet (sizing/dldo.tcl) and its tests. The segment currents agree with ngspice within 4%. The ripple formula gives 2.06 mV where the loop model gives 13.2 mV, 13.7 mV and 12.8 mV at tt, ss_hot and ff_cold (ratios 6.4, 6.6 and 6.2) at 5 mA, so the three ripple cases fail the factor of 2 and are listed in tests/misses with their ratios.
   * - DR9
     - A 1.2% wider pass finger cannot be drawn on the 5 nm grid, and an off-grid size could be rounded down silently.
     - medium
     - Every finger of one segment at 2.025 um for the width fault, and every off-grid size rounded up and reported.
     - The tests snap-w-reported, snap-w-printed, snap-w-drawn and snap-size-rounds-up in tests/snap.test, in make test. The width fault itself comes with the segment (open:fault:pass_width_past_tolerance).
   * - DR10
     - With RST_N low and a current-source load, VOUT has no DC path that lets it sit at 0 V, so the start-up operating point is wrong.
     - low
     - VOUT held at 0 V by an initial condition, the load started at the release, and the operating point solved with RST_N low.
     - The loop study's start-up runs (``startup_*``) hold VOUT at 0 V by an initial condition, solve the operating point with every comparator held, and start the 5 mA load at the release: 19.3 mV to 33.7 mV of overshoot, the most with the replica at +3 sigma, and 60 ns to 105 ns to settle. The top-level start-up bench (dldo:spec:startup_settle) is not built yet.
   * - DR11
     - The shared VIN and VOUT rails carry 10 mA to 12 mA, not one segment's 2 mA, and 2 Ohm on them cuts an ss segment to about 1.33 mA.
     - low
     - 0.5 Ohm on each rail from pin to farthest segment and 1 Ohm for one segment's own wiring.
     - The rail resistance from the extracted top level (open:cell:dldo). Not built yet.
   * - DR12
     - A kickback row at 10 kOhm and 2 pF limited the input pair to about 1.4 um2, which gives 4.6 mV offset sigma or more.
     - medium
     - VREF decoupling of 5 pF in the block and in the row's bench.
     - comparator_kickback passes at every corner after RC extraction, at most 3.71 mV (ff_cold), with a pair of 3.2 um2 per device and 3.18 mV of offset sigma at tt, 3.45 mV at ss_hot (100 samples).

The reviewers did not check a real comparator, OTA or driver, kickback onto the shared sense node, OTA stability, electromigration, or the sf and fs corners.

Second review
-------------

A second reading of the plan raised four cases without simulation. We ran the shortest simulation that shows each of the first and third on the kit devices alone (``study/review/run.sh``, whose notes give every figure with the deck that printed it). No part they concern is built yet, so each case is a rule in the description of that part's pending row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - R1
     - A replica of 40 um / 150 (0.27 um) sets the gate of all eight segments. Over 1000 mismatch samples it moves the segment current by 5.9% (tt) to 7.7% (ff) per sigma, so a -3 sigma part gives 1.27 mA at tt and 1.17 mA at ff, below the 1.4 mA that 10 mA needs. One full 2 um finger at 75 uA halves the spread but still gives 1.33 mA at ff, and its current alone exceeds the 60 uA of segbias.
     - high
     - Still open. The segment bias must hold every segment at 1.4 mA or more at -3 sigma, and its bench prints the segment current over mismatch.
     - open:cell:segbias. Not built yet.
   * - R2
     - Bias-ready judged from a VGON window cannot tell ss (0.157 V) from a still settling ff. A release at ff with VGON near 0.2 V would start eight nearly full-on segments, for which the plan's start-up section estimates about 0.4 V of overshoot against the 100 mV row. The start-up bench always begins with the bias settled, so a wrong ready would pass.
     - high
     - Take ready from the replica with IBIAS flowing and latch it until reset, and add a start-up run at each corner that releases RST_N with VGON starting at 0 V. Not simulated, since neither part exists.
     - open:cell:segbias and dldo:spec:startup_settle. Not built yet.
   * - R3
     - Each turn-on pulls 32 fC to 40 fC of gate charge into VGON, and 42 fC to 51 fC with a kit inverter of 4 um devices as driver. Seven turn-ons in a frame lift VGON on 10 pF by 21 mV to 27 mV, or 28 mV to 34 mV with the driver, against the 10 mV budget. Holding 10 mV takes 29 pF to 35 pF, 19,300 um2 to 23,600 um2 of cap_cmim.
     - high
     - Still open. MIM alone cannot fit, so VGON needs denser decoupling, such as sg13_lv_pmos gate capacitance from VIN to VGON under the MIM, or less charge per turn-on.
     - open:cell:segbias. Not built yet.
   * - R4
     - A short bench that agrees within 10% with its 2 us run can still pass a limit that the 2 us run fails. A short reading of 28.5 mV against a long one of 31 mV would pass the 30 mV ripple row.
     - medium
     - Keep a short bench only where its 2 us run at every corner meets each limit itself as well as agreeing within 10%, and repeat the long runs on the extracted layout before each release.
     - open:cell:dldo. Not built yet.

Sense node, bias and loop
-------------------------

A later reading of the plan, with a behavioural loop model, raised the cases below. The loop study (doc/loop_study.md) runs each with the model that its table describes, at tt, ss_hot and ff_cold, and names its runs. DR22 sits with the comparator review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - DR13
     - At ss_hot a one-finger replica at 82 uA needs VGON of 0.121 V, below an OTA that stops at 0.15 V, and eight segments reach 11.5 mA only with nothing left for mismatch.
     - medium
     - An OTA output from 0.09 V to 0.70 V, the replica's mismatch run at every corner, and rail drop and VGON lift counted in the 11.5 mA.
     - The loop study runs every corner and load with the replica at -3 and +3 sigma of its current (3.7%), with 0.5 Ohm on each rail. At -3 sigma the segments still carry 10 mA at every corner (mean 895.7 mV to 896.0 mV at 10 mA). With the replica at +3 sigma, VGON averages 72.5 mV at ss_hot and 0.5 mA, so the OTA must reach 0.07 V, below the 0.09 V of the fix. The OTA's range and the segment current over real replica mismatch come with the segbias cell (open:cell:segbias).
   * - DR14
     - VIN-referenced decoupling carries VGON by the full line step while the target moves 1.3 to 1.5 times as far, and a weak OTA leaves the segments off target for 59 ns to 160 ns.
     - medium
     - A class AB OTA of about 65 uA peak in both directions.
     - In the line step runs the target moves by 304 mV to 361 mV for the 240 mV step. With 65 uA on 35 pF, VGON is still 33 mV to 102 mV from it 20 ns after the step, and VOUT moves by at most 8.3 mV. The OTA itself comes with the segbias cell.
   * - DR19
     - C_VS returned to VSS makes VS a low-pass of VOUT, and the ripple at 5 mA is 58 mV to 71 mV.
     - high
     - Return C_VS to VOUT.
     - Returned to VSS, the model gives 36.1 mV to 46.3 mV at 5 mA, against 13.1 mV to 14.4 mV returned to VOUT (runs ``return_*`` and ``corners_*_5ma_budget``). C_VS is returned to VOUT.
   * - DR20
     - A kick on VS is still two thirds there at the next slot, and nothing sized C_VS for it.
     - medium
     - Size C_VS so that the residue at the next slot stays under 1 mV, and inject the comparator's charges in the loop study.
     - The residue of a run of equal decisions is 0.18 mV or less (DR22). C_VS of 2 pF lowers the mean by about 3 mV, 5 pF and 10 pF leave it within 1.3 mV of each other, so C_VS is 5 pF.
   * - DR21
     - With 12 offset sets of 5 mV sigma the worst reached 30.0 mV to 33.0 mV of ripple.
     - high
     - Budget the comparator offset at 3 mV sigma, and find the largest sigma whose worst of 40 sets stays at 24 mV or less at 5 mA and 10 mA.
     - With the plan's 5 mV of lead, the worst of 40 sets stays within 24 mV at 5 mA and 10 mA up to 2 mV of sigma, and 3 mV gives 27.6 mV at 10 mA. The study raises the lead to 7.5 mV, with which 3.45 mV of sigma, the first comparator's, keeps the worst set at 20.0 mV and 5 mV reaches 24.9 mV (runs ``offsets_*``, ``sigma_*``, ``own_*``, ``stronger_*``). The 3 mV budget of the comparator after drift lies inside this.
   * - DR23
     - Cc of 20 fF to 65 fF on the held decision node adds 94 ps to 209 ps at ss, on one edge only.
     - medium
     - Each Cc driven by its own small inverter, off the path from comparator to driver.
     - In the loop model each Cc is driven from the held decision through 2 kOhm, off the driver's path. The study sets Cc at 32.9 fF. The slice bench with the extracted Cc (slice_delay_5mv, open:cell:slice) is not built yet.
   * - DR24
     - Cc times VIN per on and off cycle adds current that the quiescent budget left out.
     - low
     - A budget line of 25 uA for the sense coupling.
     - With Cc of 32.9 fF, one on and off cycle takes 39 fC at 1.2 V, so 16 uA at the budget's 400 M cycles per second, inside the 25 uA line. The efficiency bench split by sub-block (dldo:spec:efficiency_10ma) is not built yet.

Findings on the built cells
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - B1
     - The first input pair put drain A on both outer strips and tied both dummies to it. Extracted, drain A carried 4.38 um2 of diffusion against 0.76 um2 on drain B, and 0.52 fF against 1.36 fF of wiring to the tail. The first latch had 0.61 fF against 1.35 fF from its outputs to the common net. Either imbalance is an offset shared by all eight comparators, which moves the mean output directly.
     - high
     - Two-finger units with both drains on inner strips, dummies on the source, gate drops and drain strips each between source strips, and rails stacked so that matched nets lie between the same neighbours. The latch is drawn as its own mirror image with the outputs exchanged.
     - The balance check ``check/balance.tcl`` on the extracted pair and latch at two sizes each, in ``make test`` (tests/balance.test). The same check fails both first layouts, kept as fixtures. The comparator's systematic offset row comes with the comparator (open:cell:comparator).

Comparator review
-----------------

A reading of the comparator plan and two probes of StrongARM and double-tail comparators on the kit raised the cases below before the cell was drawn. The comparator is now built, and each row gives what its runs show. Figures are from the RC-extracted layout with the project's benches unless the row says otherwise, and the comparator note gives the runs and every candidate tried.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - DR22
     - At 0.5 mA nearly every decision is the same, so the kick residues on VS add up to about 2.9 times one slot's, and nothing measured the kick charge.
     - high
     - The comparator bench prints the charge each input takes at evaluation and at reset and its decision-dependent part. Summing the residues over a run of equal decisions belongs to the loop study.
     - Evaluation takes 17.0 fC to 18.3 fC, reset gives it back within 0.1%, and the part that follows the decision is 0.27 fC to 0.70 fC. The loop study injects these charges into the sense node and VREF. Over a run of equal decisions the residue at each slot edge is -0.16 mV to -0.18 mV for either decision, since each comparator gives its charge back on the edge where the next takes its own, and the mean at 0.5 mA moves by 0.2 mV or less with the kick (runs ``kick_*``). One comparator's kick alone at the next edge matches a hand calculation within 2% (tests/loop.test).
   * - DR25
     - A StrongARM on this kit cannot hold 3 mV of offset sigma with its delay and kickback rows, since its pair gives little gain before the latch fires.
     - high
     - The double tail, whose first stage integrates with gain, was tried first. Offset sigma is held by the project's row of 3 mV at tt and ss_hot.
     - 3.18 mV at tt and 3.45 mV at ss_hot over 100 samples, so the 3 mV row is missed at both. The lock admits no project row to signoff/pending, so it is printed as a stretch row, and open:study:loop carries the figure.
   * - DR26
     - A latch tied straight to the comparator outputs loads them by its held state and toggles a held 1 mV decision every cycle, and alternating benches hide it.
     - high
     - One inverter on each output between the core and the latch, and a bench that holds -1 mV and then +1 mV for five cycles each after the opposite decision. The latch is a set PMOS and a clear NMOS behind those inverters, held by two small inverters.
     - comparator_wrong_decisions is 0 at every corner.
   * - DR27
     - The 600 ps row had 22 ps of margin at schematic level before extraction.
     - high
     - Measure after extraction, and let the loop study run at the delay reached.
     - Extraction added 175 ps at ss_hot on one candidate, from 506 ps on the schematic to 681 ps, and the first cell took 698 ps. Ground straps, a set and clear latch and new sizes bring the cell to 581 ps at 1 mV at ss_hot after extraction (371 ps at tt, 258 ps at ff_cold), from 405 ps on its schematic, so comparator_delay_1mv passes with 19 ps of margin.
   * - DR28
     - A trim set while RST_N is low never gets a comparison, because phasegen holds every P[k].
     - high
     - Calibration after the release with the counter running, both inputs on VREF through PMOS or transmission-gate switches.
     - Not built: the trim comes with the next comparator. The second-stage inputs leave room beside them for trim devices on dp and dn.
   * - DR29
     - A slow StrongARM misses the delay row by 2.4 times, and a double tail has no margin on kick and offset at once.
     - medium
     - The double tail goes first, with a go/no-go at ss_hot on all three targets after extraction.
     - No candidate passes all three after extraction, since the 3 mV sigma is missed. The cell meets the delay and kickback rows. The comparator note lists each candidate with its figures.
   * - DR31
     - No double-tail sizing met 600 ps, 5 mV and 3 mV together, most of the kick builds after the decision, and the outputs rest low.
     - high
     - Stop the first stage once the latch has decided, and match the latch to the outputs' resting level.
     - The stop halves the kick (9.56 mV without it, 4.43 mV with it, schematic). Behind one inverter each, the latch inputs rest high, so the latch is set by a PMOS on ob1 and cleared by an NMOS driven from ob2 through an inverter. A NAND latch, the first choice, put both gates on the falling edge and cost about 75 ps there.

Findings on the built comparator
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - B2
     - The logic's p-tap ring in a first layout met the core's only through the substrate. LVS passed, since the substrate joins both, but the extracted logic ground sat 140 kOhm from VSS and the latch never reached full swing.
     - high
     - One p-tap ring around every NMOS of the cell, and a metal jumper between the two n-well rings, which share no well.
     - In the extracted netlist every piece of VSS lies within 210 Ohm of the VSS port along the wiring, and the decision swings fully at every corner.
   * - B3
     - Each comparator draws 56 uA to 81 uA from VIN at 100 MHz, so eight draw 450 uA to 650 uA, against 60 uA in the quiescent budget.
     - high
     - Still open. The budget or the comparator has to change before the top level, and the efficiency row will show it.
     - vin_current_ua of the comparator bench; dldo:spec:efficiency_10ma. Not built yet.
   * - B4
     - At 1 mV both latch outputs rise together before the latch resolves, and the losing side's buffer output dips. Where it falls through its switching point, both stops cut the first stage and the latch decides by a race. One CI run decided the first -1 mV cycle wrong at ff_cold on a design with a 2 um buffer PMOS, and three other runs of that design did not. The levels first recorded for the fix were measured at 1.2 V at every corner. At the corner's supply the first cell's losing buffer output reached 0.19 V to 0.22 V at ff_cold, which left it almost no margin.
     - high
     - Latch NMOS of 4 um and second-stage tail halves of 32 um, which hold the common rise low, and a clear inverter that switches low. The losing buffer output stays at 0.53 V or more at every corner, and the clear node at 0.27 V or less while o1 wins.
     - comparator_wrong_decisions at every corner, and the levels in the comparator note, read with scratch decks. Those levels are not a row of their own.
   * - B5
     - The stops and the logic reached the core's ground only through the p-tap ring, and sat about 90 Ohm from the second stage's ground in the extracted netlist. Shorting all VSS resistance sped the 1 mV rise at ss_hot from 697 ps to 638 ps.
     - medium
     - A ground jumper inside each side of the ring from the stops and the logic to the second stage's ground rails.
     - In the extracted cell, the logic and the stops sit 24 Ohm to 39 Ohm from the VSS port. The ground jumpers took 23 ps off each edge at ss_hot on the first cell's sizes.
   * - B6
     - The delay row needs the testbench's fast clock edge at the pin, and a small kit buffer there fails it at ss_hot.
     - high
     - The phase generator drives each clock pin as fast.
     - The phase generator, not built yet.

Energy, area and the cold crossing
----------------------------------

The first comparator landed, and runs of it and three probes on the kit raised the cases below, which moved the plan to a StrongARM core sized for energy, with a 6-bit offset trim and calibration switches. The second revision exists as a schematic and as mirrored layouts (Comparator, second revision on the schematic), but it is not yet the cell, so its rows are not in the configuration and ``open:cell:comparator`` stands in ``signoff/pending`` for them. Each row gives what the runs of that revision show so far.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - DR32
     - The first comparator takes 81.4 uA from VIN at ff_cold after extraction and about 3.6 uA at its clock pin, so eight of them take more than the 526 uA that 95% at 10 mA leaves for the whole block. Its double tail conducts from the clocked second-stage tail through the second-stage inputs while they fall.
     - high
     - A StrongARM core, with 16 uA from VIN and 25 fC at the clock pin per comparator after extraction.
     - The schematic takes 13.56 uA at ff_cold and 15.5 fC at the clock pin. The mirrored layouts take 16.3 uA to 18.5 uA at ss_hot, and the one that comes closest to the delay row takes 40.2 fC. Rows comparator_vin_current and comparator_clock_charge wait for the cell.
   * - DR33
     - Eight first comparators of 1,705 um2 take 68% of the area row, and extraction slowed the first cell by 1.43 times, mostly through the wiring of its latch outputs.
     - high
     - 450 um2 with the trim devices and calibration switches, drawn compactly, and the extracted delay held against the schematic's.
     - The smallest mirrored layout measures 1,018 um2. The folded layout takes 696 ps at 1 mV at ss_hot, about 1.5 times the 466 ps of the schematic on the project's bench (run record). Row comparator_area waits for the cell.
   * - DR34
     - At ss, -40 C and 1.08 V the NMOS and PMOS thresholds add up to more than VIN, the latch outputs stall together, and the first comparator takes 802 ps at 1 mV there.
     - high
     - Rows at -40 C for the delay and for wrong decisions, at least three recorded attempts on the delay, among them forward body bias of the latch PMOS well from a real bias circuit, and no node lifted above VIN.
     - Four attempts on the schematic, with the best at 504 / 507 ps (body bias with the 3 um latch PMOS), and 942 / 1,086 ps on the folded layout with no wrong decision. Rows comparator_delay_1mv_cold and comparator_wrong_decisions_cold wait for the cell.
   * - DR35
     - A plain Johnson counter of four flops can run a second cycle of illegal states forever.
     - high
     - Flop 2 takes q1 OR (q0 AND q2), which returns to the legal cycle within five clocks from every state.
     - The phasegen bench from all sixteen states (open:cell:phasegen). Not built yet.
   * - DR36
     - The extracted comparator bench takes several times its schematic time, and the top level would take far longer.
     - high
     - Every extracted netlist is simulated whole, each bench's largest step is checked once against 5 ps, and the top level is timed before its benches are written.
     - On the schematic of the second revision the comparator bench stops at a clock edge with a step of 10 ps, so it runs at 5 ps (run record). The comparison on the extracted cell is not made yet.
   * - DR37
     - A trim bank whose gate sits on a pair drain that precharges only to VIN - Vtn barely inverts at ss, -40 C, and the trim step follows VIN.
     - high
     - Reset the pair drains to VIN, and measure the step and range at each corner and supply before the range is fixed.
     - The schematic resets dp and dn to VIN. Its switched bank steps 1.20 mV (ss_hot) to 2.08 mV (ff_cold) per code and 1.39 mV at ss, -40 C, within 8% over the VIN range at tt. Not yet measured on an extracted layout.
   * - DR38
     - The trim search doubles the cost of each offset sample, which CI cannot carry at every corner.
     - high
     - The sigma rows at ss_hot take 30 samples in CI and 100 in the release configuration.
     - Comes with the trim search (open:bench:comparator_trim).
   * - DR39
     - A 5-bit trim in 3 mV steps leaves too little range for the StrongARM's untrimmed sigma.
     - medium
     - A 6-bit trim in 2 mV steps, holding 4.5 sigma and three steps at each end up to 12.7 mV of sigma.
     - The bank falls short at ss_hot, its weakest corner, with +40.0 / -35.4 mV of range on the schematic. The untrimmed sigma on 30 schematic samples at tt is 7.52 mV. The trimmed rows come with the trim search.
   * - DR40
     - Halving one input device gives well over 100 mV of offset, and only the light-load row of the top level moves with it.
     - medium
     - Plant input_pair_halved on the sense-side device in both views, failing the untrimmed systematic offset row at the comparator.
     - The patches of the compact and folded layouts do so, and the offset search then leaves its range of +/-96 mV. On the first comparator in the configuration the fault still fails lvs.
   * - DR41
     - The counter's reset state decodes to P[0], so comparator 0 is never stopped in reset and its first calibration bit comes from a stale decision.
     - medium
     - Gate the decode with the synchronised release, so every P[k] is low in reset.
     - The phasegen bench (open:cell:phasegen). Not built yet.
