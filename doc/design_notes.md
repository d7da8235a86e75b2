# Design notes

Each design failure met while building TICAB, with its cause and fix. Figures are from ngspice on the schematic netlists, at the corner named, unless a note says that they come from the extracted core.

## PMOS substrate current in the 1.2 to 3 um bins
The first summing stage had 48 to 68 dB of open-loop gain at ff_hot against 94 dB or more at tt and ss_cold. The gate nodes were loaded by impact-ionisation current of the class-AB and floating-source PMOS, which had L = 2 um. In the kit's g5v0d10v5 PMOS models the bins from about L = 1.2 to 3 um carry a large substrate current above 1 V of drain-source voltage. At ff_hot and Vsd = 3 V it is 13 % of the drain current at L = 2 um, against 1e-5 at L = 1 um or L = 4 um. The same bins are bad at tt. The fix was a rule for every PMOS that sees more than 1 V: L of 1 um or less, or 4 um or more. The input PMOS pair, the class-AB control, the floating source and their bias replicas moved to L = 4 um. NMOS substrate current is smooth across bins and stays below 1e-5 of the drain current up to 2 V.

## Cascode bias left the top cascode in triode
With a 1 by 20 um PMOS diode for the top cascode gate, the top cascode had 45 mV across it at tt. The diode's overdrive was far larger than intended. A 1 by 5 um diode puts 0.4 to 0.5 V across the top current sources and 0.5 to 0.9 V across the cascodes at all three corners. The NMOS cascode diode is 1 by 6 um for the same reason.

## Open-loop gain from .ac disagrees with the DC slope
Near the ends of the common-mode range the 0.01 Hz .ac gain read 56 to 64 dB. A finite-difference DC slope of the same circuit gave 102 to 106 dB, with default and with tight tolerances alike. At mid-supply the .ac figure read 127 dB. The linearised matrix of the kit's g5v0d10v5 models does not match their DC currents where a pair sees 4 V or more. The specification's figure is a DC gain, so the gain bench takes the slope between two operating points 10 mV apart at each common-mode level, with the load current flowing.

## A narrow-finger NMOS bin that stops ngspice
The trim DAC's bit 2 (four 1 um fingers at L = 8 um) stopped the simulation with "Vsat at current temperature is not positive" in bin nhv_model.30. Every nf = 4 device with fingers of 1.5 um or less and L of 4 um or more selects that bin. The DAC units now use 2 um fingers, which select a sound bin at L = 16 um.

## Trim DAC nonlinearity at the major carry
With 1 by 8 um units, one tt mismatch sample kept 1.25 mV after trim. The DC-step search was right. The step from code 31 to 32 was 1.51 mV, 3.5 nominal steps, because the 32-finger MSB and the 31 lower units did not match. In weak inversion the unit current mismatch is gm/Id times the threshold mismatch, so area is the remedy. Units of 2 by 16 um (four times the area, the same W/L and about 17 nA) brought the worst of 30 tt samples to 0.35 mV.

## Carries of the trim DAC
With binary bits of 1 to 32 units of 2 by 16 um, 300 fresh seeds at ff_hot left every residual above 0.4 mV at a carry code (31, 27, 35, 23 and 39), the worst 0.573 mV. Two causes added up. The kit chooses a model bin by the total width of a device, and the bins below about 7 um give up to 20 % less current a finger than the wide bins, so bits 0 to 2 (2, 4 and 8 um in all) were short against the upper bits and the cells at the carries into bits 3 to 5 came out wider than one step. And at a binary carry up to 63 units change side, so the carry's mismatch is sqrt(63) unit errors. The DAC now keeps bits 0 to 2 binary (1, 2 and 4 units, each group 8 um or more in all) and turns bits 3 to 5 into seven equal segments of 8 units, decoded in ticab_trimdac by series and parallel switch chains, so every carry changes at most 15 units. The trim bench (30 samples a corner, schematic, on the DAC committed in ce9be6a) then gave cell widths of 0.89 to 1.11 steps, carry errors of at most 0.160 step at tt, 0.216 at ss_cold and 0.159 at ff_hot against the 0.25-step budget, and residuals of at most 0.218, 0.174 and 0.266 mV.

## Slow start of the DAC reference
A first segmented DAC used two 2 by 16 um devices in series for each unit, 256 um2, about 63 pF of gate on ib_dac in all. Its 1 uA reference took about 60 us to charge that node (0.47 V of 0.86 V at 30 us), so the first bits were decided while the unit currents still rose. At ss_cold sample 3 of the system bench calibrated to code 48 with 1.668 mV left, where the DC-step search found 43. Units of one device, four 2 by 16 um fingers (128 um2), halve the load. The three ss_cold samples of the system bench (schematic, on the DAC committed in ce9be6a) then calibrated to codes 33, 38 and 44 with at most 0.195 mV left, and the DC-step search on the same samples gives 32, 38 and 44.

## Device names in the generated DAC
The first netlist of the one-device units stopped ngspice with "device already exists" for xms1. The schematic writer named a segment's unit group Ms1 and a steering switch MS1, and ngspice reads names without case. The unit groups are now named MU followed by the group (MUr, MUb0, MUs0, MUh).

## Miller free plates pass the rails during calibration
With the plan's hold, the system bench showed the PMOS-side free plate reaching 5.78 V at 5 V and the NMOS-side plate -0.57 V during calibration, so the hold switches' junctions conducted. Each plate was held at a replica of its gate's quiescent voltage, a diode fed with 1 uA from the bias. While comp_off is high the open-loop output slews at about 2.8 V/us and drives 14 uA through each 5 pF capacitor. The PMOS replica can source current but sink only its 1 uA bias, so the plate followed the output up until the junction clamped it. The NMOS side failed the same way downwards. Each free plate is now held at the rail that turns its output device off (plate_p at vdd, plate_n at vss), through a switch that conducts in both directions and draws no static current. The plates now stay within 17 mV of the rails at every corner. At reconnect each gate starts about 1.1 V from its quiescent value with its output device off, and the track cycles bring it back (eight since the split of each bit was changed, see below). The replica outputs of ticab_bias were removed.

## Phase margin at ff_hot
With 5 pF Miller capacitors the phase margin at mid-supply and ff_hot was 46.1 degrees, at 1.12 MHz unity gain. The bias currents, and with them the input gm, are about 40 % higher there than at tt. Capacitors of 6 pF moved the unity-gain frequency to 0.99 MHz and the margin to 50.9 degrees, and the slowest settling (ss_cold) went from 3.8 to 4.3 us.

## Input switches and the level of inp during calibration
The plan shorted inp_i to inn_i during calibration, at whatever level inp had. At a common mode near a rail only one input pair conducts, so the code would cancel that pair's offset alone. ticab_insw now has one series switch on each input, which opens during calibration, and one switch from each internal input to an internal vdd/2 divider. The divider draws current only while cal is high. Both paths carry the same switches, so capacitance and leakage match.

## Bias start-up and supply sensitivity
The first start-up pull-up needed L = 50 um, beyond the kit's model range of 20.2 um, so it is a series stack at L = 20 um. An uncascoded beta-multiplier moved 8 % from 4.6 to 5.5 V at ff_hot, which would spoil the slow ramp, so the core is cascoded (about 1 %). The start-up release device was first too weak to turn the kick off. It is now one core unit wide. In the start-up transient, trapezoidal integration left a slowly decaying error of several percent in the mirror currents while the node voltages were steady. The bias bench uses Gear integration.

## Mid-supply divider error
The vdd/2 divider of ticab_insw read 1.5 mV off mid-supply because its two enable switches had unequal on-resistance (0.7 kOhm PMOS against 0.95 kOhm NMOS). Widening the NMOS to 3 um made them 0.6 kOhm each, and the error 0.4 mV.

## Logic in co-simulation
A clock between the bridge thresholds reached Icarus as x, and Icarus counted 0 to x to 1 as two rising edges. The wait and track phases came out short. clk and rst_n now pass a latch with thresholds at 0.35 and 0.65 of dvdd. Icarus also misses a reset that is already low at time zero, so the logic include holds rst_n high for the first 10 ns.

## Budgets that moved
The bias block draws 28.7 uA at tt (leaf check benches/leaf/bias_check.sp, schematic) against the plan's 20 uA, because its output currents alone add up to 17 uA. Its outputs rise with temperature: a 2 uA output is 1.37 uA at ss_cold and 2.75 uA at ff_hot. The beta-multiplier's current follows its res_high_po resistor and the NMOS mobility, which both favour ff_hot. The kit's res_high_po sheet is 325 Ohm/sq at tt (370 high, 277 low), not the 1 kOhm/sq assumed at first. The whole buffer draws 175 uA at tt after calibration, within the 300 uA limit. The sink outputs of ticab_bias hold their current within 4.1 % over their compliance range at ff_hot, the closest of the corners to the block's 5 % target. Their current rises near 4.7 V of drain voltage.

## Track time at ss_cold
With five track cycles in each bit, a decision that drove out to the low rail left the next decide starting 0.61 V below vdd/2 at ss_cold, so a bit after a low decision read low unless its effective offset was above about half a step. The output leaves the rail about 1.5 us after reconnect and then slews at about 0.38 V/us, which needs about 7.4 us. Each bit now has one reconnect cycle, eight track cycles, one open cycle and six decide cycles, and cal_done still rises 144 clock edges after reset. The system bench at ss_cold (schematic, no mismatch) now shows out between -12 and -37 mV from vdd/2 at the six starts of decide, and the three mismatch samples at most 36 mV away.

## One seed, two draws
A mismatch seed drew one set of device offsets in the plain decks that signoff runs and another in the command benches and in `make cal`. The plain decks run under the `.spiceinit` that signoff writes, which takes the kit's start-up settings (`set ngbehavior=hsa`, `set ng_nomodcheck`). libngspice in the command benches and `ngspice -b` in `make cal` started without them. Without HSPICE compatibility the devices themselves simulate differently, not only the draw: the core bench at tt without mismatch gives 70.4 dB instead of 75.2 dB (the kit's start-up file sets the mode for its reading of nf against W). libngspice now runs the kit's own start-up file before it loads a deck, and `make cal` writes it as `.spiceinit` in its run folder. `make cal CORNER=ss SEED=1` then gave code 33 and 0.199 mV, the same code and offset as sample 1 of the system bench at ss_cold. Before the change every command-bench figure (trim search, offset_cal, offset_cm) came from a circuit that the plain decks did not simulate.

## Matching of the class-AB replicas
The output stage's 120 uA was set by two small replicas, MT1 (1 by 1 um) and MS1 (4 by 1 um), each carrying 2 uA. Over 30 tt mismatch samples (iq bench, schematic) the supply current spread from 163 to 197 uA (sigma 7.9 uA). The replica stacks now carry 8 uA each, with every device four times as wide at the same current density, so MT1 is 4 by 1 um and MS1 16 by 1 um. The bias block feeds the two stacks with eight units instead of two, which adds 12 uA. The spread fell to 182 to 201 uA (sigma 5.2 uA) on the same 30 samples, and gain, phase margin and settling at tt moved by less than 0.5 %. The remaining spread comes from MN20 and MT2, whose areas set the other half of the translinear loop.

## Core gain for the drawn leaves
The row of the core configuration measures the DC gain from the input pairs into the gate nodes, with bench-side bias currents and an output stage of the same size as ticab_output. On the schematic at mid-supply it is 75.2 dB at tt, 78.1 dB at ss_cold and 72.0 dB at ff_hot, and the output stage adds 34.8, 36.9 and 33.3 dB. The buffer needs 80 dB over its whole common-mode range, and the gain bench loses about 12 dB between mid-supply and the ends of the range. The core therefore needs about 80 - 33 + 12 = 59 dB at mid-supply, and the row's limit is 60 dB. The top cascode diode sized like one finger of the cascodes (10 by 1 um) takes it to 52 to 54 dB.

## Layout of the input pairs
The first input-pair layout failed the latch-up rule LU.3. The middle PMOS pair row was more than 15 um from any n-tap, because the guard ring alone is too far from the centre of a 45 um wide array. An n-tap bar across the well between the two pair rows, tied to the ring, puts every p-diffusion within 11.2 um of a tap. Symmetric dummy metal at the top and bottom then gave met1.3a errors at the ring sides, where each 0.7 um ring piece between two large plates counted as two narrow features. One wide metal1 strap along each ring side over the dummy columns removed the gaps. The thick-oxide marker is drawn as Magic mask hints, and the script passes the corner values as separate arguments, since one quoted string writes the marker to the GDS but saves an empty property in the .mag.

## Layout of the summing stage
The first drawing of the summing stage failed the latch-up rules LU.2 and LU.3, because the middle rows were more than 15 um from the guard rings. Full-width tap strips were added, two in the n-well and one in the p-well. Local interconnect over a poly-contact bar must extend 0.08 um beyond the contact (li.5), which brought it within 0.17 um of a drain-to-gate tie where one strip is shared by two gate runs. Those strips (between MT2 and MT3, and between MF2 and MF3) are joined on a metal2 bus instead.

## Supply ripple and the limit on the mean shift
The ripple bench puts a digital-like ripple on VDD: a 20 mV peak-to-peak square wave at the 1 MHz clock rate, low while the clock is high, and a spike of 100 mV (plus or minus 30 %, drawn from a fixed seed) at every clock edge, about 0.2 V peak to peak in all. The row psrr_ripple_shift holds the shift of the output's mean against a quiet twin in the same run. Its limit comes from the offset budget. The residual after trim may take up to one step, half a step of quantisation and half a step of carry error and decision noise, which is 0.59 mV at ff_hot where the step is widest (0.58 mV). The 1.0 mV offset limit then leaves 0.41 mV for a shift that the ripple adds, and the row's limit is 0.4 mV at every corner. The rejection at the 1 MHz fundamental is small, since the loop has no gain left at the clock rate: in the CI run of commit ce9be6a (core extracted) the output carried 14.1, 11.7 and 14.0 mV peak to peak for 201.6 mV at the input at tt, ss_cold and ff_hot, 5.5 to 6.4 dB of rejection, and the mean moved by -0.006, -0.006 and -0.005 mV. No rectification of the class-AB stage shows at that amplitude.

## Clocked and DC-step codes on one draw
The row cal_agreement loads the whole circuit once a sample, calibrates it through ticab_cal and then searches again on the same circuit. It first ran the DC-step search there, one operating point a trial. In the CI run of commit ce9be6a (core extracted) the two codes were equal in 8 of 10 samples at ff_hot and one apart in the other two. At ss_cold the clocked code was one above the DC-step code in 7 of 10 samples and equal in the other three. The row's limit of one code holds, but the clocked search at ss_cold leans one way. The residual of sample 3 at ss_cold is 0.256 mV at the clocked code 18, where the DC-step code 17 leaves 0.093 mV (trim bench, same draw). The cause is not found yet. It is not the start of decide, which lies 16 to 41 mV below vdd/2 at ss_cold and would drop bits rather than keep them. The residual stays within one step and a half, 0.56 mV at ss_cold where the step is at most 0.376 mV, inside the 1.0 mV limit.

## A hang of the agreement bench
In the CI run of commit 5c00b3a the agreement bench stopped at sample 4 of ss_cold for over 20 minutes, in the DC-step search after the clocked run. Every operating point after the transient printed "This VVP simulation has already run and can not be reused", and the fifth never returned. Icarus's engine in ivlng runs once a process, so each new analysis starts d_cosim on a spent engine, and its threads can then wait on each other for ever. The bench now pauses the transient at the end of the clocked run and resumes it for the second search, so d_cosim is never started again. Each trial is a closed-loop track of 20 us and an open-loop decide of 40 us at the trial code, then cmp is read, with the same rule as the DC-step search. On samples 1 to 4 at ss_cold (signoff sim, core extracted, the bench as committed in 60e5ed1) the stepped search gave 37, 29, 17 and 25, one below the clocked codes 38, 30, 18 and 26 in every sample, where the DC-step search had given 38, 30, 17 and 25. The stepped search thus sits at or one below the DC-step code, so the row still holds the clocked search within one code of a search with ample time. The trim bench, which has no logic, keeps its operating points.

## A CI sample rerun by make cal
With the kit's start-up settings in every run and the locked corner's header in `make cal`, one seed draws one set of offsets in every deck. With the core extracted (`make pex`), `make cal CORNER=ss SEED=3` gave code 18 and 0.2564 mV and `make cal CORNER=ff SEED=2` code 30 and 0.0967 mV. Samples 3 at ss_cold and 2 at ff_hot of the system bench in the CI run of commit ce9be6a gave the same codes and offsets. The extracted core draws other offsets than its schematic for the same seed, since extraction lists every finger as a device of its own: sample 3 at ss_cold calibrates to code 44 on the schematic.

## Fitting the model
The loop gain of a Miller two-stage fixes only the ratio of the second stage's gm to the gate node's capacitance. With both free, the fit ran away to a gm of about 2e5 S. The first stage's gm is therefore scaled to the 12 pF of Miller capacitance, and the gate capacitance c1 comes from an open-loop decide of the transistors instead. A headroom factor on the whole output current would have needed 1.3 V of width to give the measured 5.5 mV of swing loss at 125 uA, and would have loaded the output near the rails. Each output device now takes the smaller of its drive and a triode line (44 and 57 Ohm at tt). libngspice can be loaded once a process, so the yield run fits each corner in its own process.

## Gate capacitance from the decide
c1 was first fixed at 2 pF, so the decide phase that the yield run exercises was never fitted. The fit now runs the transistors through one bit's open and decide phases at codes 30 and 34, from a settled closed loop, and the model through the same control waveforms. The two codes' outputs are subtracted, which removes the common kick that the Miller switches give at the start of decide (about 0.1 V at ss_cold, which the model does not have), and the difference is integrated until either output has moved 1.5 V. c1 is scaled by the ratio of the model's area to the transistors' until they agree within 0.5 %, with the rest of the model refitted at each step and the transistors' difference scaled by the model's own step against the measured offsets of the two codes. The model bench (signoff sim, core extracted, commit 1e4c894) gives c1 = 1.41, 0.86 and 1.60 pF at tt, ss_cold and ff_hot, and settling within 0.12, 9.87 and 4.23 % of the transistors'. A first version switched the controls by altering the sources of a paused transient. Its kick at the start of decide was three times that of the system bench and gave c1 = 0.62 pF at ss_cold. The controls now switch on piecewise-linear waveforms set on the sources. The common kick moves out up by about 0.1 V in the first microsecond of decide at ss_cold, so it favours a high decision where the effective offset is small. It adds to the low sense threshold that the note on the one-code lean at ss_cold describes, and both push the clocked code up.

## Undecided decisions in the model's yield run
In 14 of the 1500 seeds of `make yield` (doc/yield.md, model fitted to the core extracted, working tree at commit 8ec0dad), one trial code left an effective offset within 2.8 uV of zero. The open-loop output moved too little in six decide cycles, cmp stayed between the logic levels, and ticab_cal registered an unknown trim bit. cmp entered the trim register with no synchroniser and ticab_sense had no regeneration, so the cause lay in the design and not only in the noiseless model. The readers of the system bench and the model's run fail on a trim line left between its levels instead of reading it as a code. ticab_sense now ends in a clocked latch (see below), and the model's sense is a latch with the same strobe. The yield run at commit 1e4c894 calibrated all 1500 seeds, the 14 among them to codes whose residuals lie between 0.166 and 0.294 mV.

## A latch for cmp
ticab_sense now ends in a clocked latch on dvdd, so that cmp reaches a full level before ticab_cal registers it. The latch is a clocked inverter into held_b, an inverter from held_b to cmp and a second clocked inverter from cmp back to held_b. While strobe is low the first clocked inverter drives held_b and cmp follows the sense. While strobe is high it is off and the loop of the other two regenerates. Every device is thick oxide and runs from dvdd, so strobe comes straight from ticab_cal. Halving every latch width from 1 um (NMOS) and 2 um (PMOS) took the regeneration time constant at ss_cold from 59 to 34 ns, since less gate and junction capacitance hangs on held_b and cmp. The leaf check (benches/leaf/sense_check.sp, schematic, commit df22672) finds the trip point of the latched decision by bisection on out and times cmp to a full level from the strobe edge:

| Out from the trip point | ss_cold, 1.62 V | ff_hot, 1.98 V |
|---|---|---|
| 1 uV | 0.3 ns | 0.8 ns |
| 1 nV (about 26 uV on held_b at ss_cold) | 207 ns | 1.9 ns |
| 1 pV | 441 and 474 ns | 3.0 ns |

The time constant is about 36 ns at ss_cold and 0.17 ns at ff_hot, so an input of a few mV on held_b resolves in well under 100 ns. The trip point lies 357 and 396 uV of out above the threshold with strobe low, because the strobe edge couples into held_b. The latch draws nothing while idle (0.17 nA at ss_cold, 0.58 nA at ff_hot from both supplies), cmp stays low while cal is low and holds high while strobe is high and out falls through the threshold. In the first version of the check, the bisection ran with 1 ns steps and the timed runs with 0.1 ns steps, and out 1 pV either side of the trip point resolved the same way. The step sequence moves the trip point by a few nV of out, so every run of the check now takes the same steps. The decision is now taken at the strobe edge, one cycle before the sampling edge. The system bench at ss_cold (signoff sim, core extracted, commit df22672) gives code 32 and 0.193 mV without mismatch, and codes 38, 30 and 18 with 0.159, 0.127 and 0.256 mV for samples 1 to 3. At every strobe edge of those four runs out lay at least 70 mV below or above vdd/2, at least 29 mV beyond the sense threshold (41 mV below vdd/2), and on the same side of it as at the sampling edge, so the shorter decide changed no decision. The row cal_agreement at ss_cold (samples 1 and 2, same commit) gives clocked codes 38 and 30 against stepped codes 37 and 29, one apart as before the latch.

## A planted fault that no longer applied
The strobe line added to ticab_cal (commit 8d7572d) sits between the two lines that tests/faults/fault_logic.patch holds as context, so the patch no longer applied and the fault could not have run. It is rebased on the new lines, and on a copy it still fails the logic testbench (11031 failures).

## A supply dip that could not fail
The first supply-dip row ran without mismatch at tt, where calibration finds code 32, the reset code, so a logic that kept its code through the dip would have passed. The row now runs two mismatch samples (codes 36 and 30 before the dip, core extracted, in the CI run of 60e5ed1), and a second row holds the code during the dip's reset at 32.

## A larger NMOS input pair
The offset left at a common-mode end after a mid-supply calibration is the offset of the pair that stays on, scaled by the pairs' gm ratio: about (gmN/gmP) sigmaN at the low end, where the NMOS pair is off, and (gmP/gmN) sigmaP at the high end. With MN1 and MN2 at 16 by 2 um (32 um2) the low end reached 4.53 mV against the stretch limit of 2 mV. The NMOS pair is now 20 fingers of 5 by 4 um a side (400 um2), in five cross-coupled rows (ABBA and BAAB) with substrate bars between them for the latch-up rules. The first try also raised the NMOS tail to 6 uA. In the kit's models the larger pair's gm then rose to 1.8 times the PMOS pair's, and the trim step fell to 0.348 mV at tt with a range of 10.96 mV, which would have left ss_cold below its 10 mV floor (trim bench, 2 samples, core extracted). With the tail back at 4 uA, gmN/gmP is 1.19 at tt, 1.25 at ss_cold and 1.18 at ff_hot, close to the square root of sigmaP over the new sigmaN (about 1.2), so both ends leave about the same offset. On the same runs offset_cm was 0.22 to 0.36 mV at tt, 0.16 to 0.43 mV at ss_cold and 0.37 to 0.50 mV at ff_hot, the step 0.44, 0.35 and 0.52 mV, and the range at ss_cold 10.9 to 11.1 mV.

## Phase margin after the larger pair
The larger pair raised the total input gm by about 12 %, and the phase margin at ff_hot and mid-supply fell from 50.8 to 47.1 degrees at 1.04 MHz (loop bench, core extracted). The Miller capacitors went from 55 to 58 um square (6.0 to 6.7 pF each). The margin is 50.0 degrees at 0.97 MHz, and the settling at ss_cold 5.08 us against 4.71 us before. The capacitors' bottom plates, 51 fF each from the kit's metal3 area and edge capacitance, are now in the output stage's schematic, on out.

## The one-code lean of the clocked search at ss_cold
At ss_cold the clocked calibration kept one bit more than the DC-step search in 7 of 10 samples. The cause is the sense threshold. ticab_sense trips where its 5 V inverter does, 2.209 V at ss_cold against a mid-supply of 2.25 V (2.517 V against 2.5 V at tt and 2.847 V against 2.75 V at ff_hot, DC sweep of the schematic). Each decide starts 16 to 41 mV below mid-supply at ss_cold, so out starts at or just above the threshold. A trial whose effective offset is slightly negative moves out down too slowly to cross the threshold within the decide phase, since the open-loop gain in time is lowest at ss_cold, and the bit is kept. The DC-step search and the slow stepped search drive out to a rail, where the threshold does not matter. The Miller switches also kick out up by about 0.1 V in the first microsecond of decide at ss_cold (note on the gate capacitance from the decide), which favours a high decision the same way. At ff_hot the threshold sits 97 mV above mid-supply, which would drop bits rather than keep them, and there the two codes were equal in 8 of 10 samples (CI run of commit ce9be6a). The error stays within one code, which the row cal_agreement allows. A comparator that references the mid-supply divider instead of an inverter threshold would remove it.

## Input level during the search
With the input switch closed in track, out followed inp and every decide started at the input's level. The design review's runs show ss_cold seed 9 ending at code 30 with inp at 0.75 V against 32 at 2.25 V. ticab_insw now takes the search line through a ninth level shifter. While search is high the input switch is open and inp_i sits on the divider, so track closes the loop through inn alone and out returns to vdd/2. The divider is enabled by cal or search, so neither internal input ever sits on an unpowered divider. The system bench takes the input level during calibration as inp_cal and moves inp to mid-supply at cal_done. At ss_cold without mismatch (core extracted, signoff sim of the bench as committed in 7d0f84c), inp at 0.5 V and at 4.0 V gave code 32 and 0.193 mV, the same as at mid-supply, and out settled to within 20 uV of its final value 7.5 to 7.8 us after cal_done, well before the offset is read from 20 us. The system post now refuses a record in which out or inp still moves inside that window. Over three mismatch samples at ss_cold and ff_hot (same run), every sample found the same code with inp at 0.5 V and at VDD - 0.5 V, and the worst offset was 0.318 mV (ff_hot sample 3).

## Level shifters before dvdd
With dvdd absent both pull-downs of each level shifter are off, so each latch woke at random, and with cal low and comp_off high the buffer oscillated. A static detector of dvdd in the 5 V domain needs a pull-up against a dvdd-driven pull-down, and the pull-up's current flows for as long as dvdd is present. A gate-grounded PMOS of W = 0.42 um and L = 20 um carries 3.8 to 5 uA from vdd, so 0.2 uA would need about 1 mm of channel. ticab_dvdd_ok therefore uses its replica pull-up (two copies of the latch pull-up against a copy of the pull-down) only until it releases, and then turns it off. What remains is a keeper, a PMOS with its gate on dvdd below two PMOS diodes. With dvdd present the keeper has less than three thresholds of headroom and carries 0.2 nA at ss_cold and 48 nA at ff_hot, and with dvdd gone it has the whole of vdd.

The first keeper fed a second stage whose threshold sat near vdd minus one PMOS threshold, to copy the point at which a level shifter's latch turns over. The keeper's two diodes cannot lift sense that far, so at tt and ss_cold hold never came back when dvdd fell (scratch deck on the schematic). The second stage now switches near vdd/2. This makes the replica more conservative, since the pull-up copies then work at a larger drain voltage. The leaf check benches/leaf/dvdd_ok_check.sp (schematic) gives a write level of a level shifter of 0.86, 1.01 and 0.71 V and a release of 1.07, 1.16 and 1.00 V at tt, ss_cold and ff_hot. hold comes back at 0.67 V at ss_cold, within 0.92 us of a sudden loss of dvdd. The design review puts the write level at ss_cold near 1.2 V. The leaf check, with the level shifter's latch started in the other state and dvdd ramped over 1 ms, writes it at 1.01 V, and at 1.02 V with vdd at 5.5 V. Outside the locked corners the same check gives releases of 1.03 V (ss at 85 C), 1.12 V (ff at -40 C) and 1.21 V (ss_cold at 5.5 V), each 0.19 to 0.23 V above the write level and below the supervisor's 1.45 V, and 79 nA from vdd at ff_hot with dvdd at 1.62 V.

## The late-dvdd bench
The first late-dvdd bench started with vdd already at its final value and the latches set by .ic in the operating point. The operating point then put out at a rail, since it solves the buffer with the latches' wrong state while hold already pulls on them. At ss_cold with inp at 3.5 V, out needed more than the 10 us that the window allows to slew back from the rail (54.9 mV at 10.06 us, core extracted). That start is not one the chip can reach, because hold acts during the vdd ramp. The bench now starts vdd at 2 V, where the latches already hold a state, and ramps it to its final value in 10 us. With the chip's 1 MHz clock a 1 ms dvdd ramp took about 2 minutes of CPU, so the bench leaves the clock low, since the logic stays in reset for the whole run. With a 1 us maximum step a 1 ms case takes about 14 s. Over the 32 cases at ss_cold and ff_hot (core extracted, bench as committed in cb0dae2 with a 0.5 us maximum step), the worst distance of out from inp was 0.378 mV, and with the hold devices tied to vss it was 1.1 to 4.5 V in every case tried.


## Offset over common mode after the larger NMOS pair
The larger NMOS pair brought the stretch row offset_cm from 4.53 mV to 1.77 mV worst of 30 samples at tt and 2.21 mV at ss_cold, where 2 of 30 samples lie above 2 mV (trim bench, core extracted, working tree after the input switches were merged). Over those samples the offset left at each end is about 0.9 to 1.06 mV RMS, against the 0.57 mV that the pairs' offsets alone would leave. A look at the worst tt sample of an earlier run (sample 29, 2.92 mV at 0.5 V) shows why. The NMOS pair's current imbalance is 64 nA at mid-supply, 1.5 mV of its offset, and goes to zero below about 0.6 V as the pair turns off. The PMOS pair's imbalance must then take over, but the sum that the summing stage needs moves by about 36 nA, 1.0 mV at the PMOS pair's gm. The folded branches lose the NMOS pair's 2 uA a side as it turns off, so the summing stage's own mismatch is weighted by other currents at the ends than at mid-supply.

Two more changes were tried on the schematic at ss_cold, 30 samples each, against the same configuration without them (RMS at the low and the high end, worst sample):

| Circuit | Low end (mV RMS) | High end (mV RMS) | Worst (mV) |
|---|---|---|---|
| Committed input stage | 0.88 | 0.91 | 1.91 |
| Tail steering: long devices on a reference 0.3 V above the tail's headroom take each tail current into the folded branches once its pair turns off | 0.81 | 0.84 | 1.76 |
| PMOS pair doubled to 640 um2 a side | 0.72 | 0.75 | 1.80 |

Neither is kept. The steering needs four devices, two replica diodes and two 150 kOhm resistors for less than a tenth of the spread. The larger PMOS pair cost 2.2 degrees of phase margin at ff_hot (47.8 against 50.0 degrees, loop bench, core extracted and redrawn), which the crossings cannot spare. With one code found at mid-supply, the offset left at an end is bounded by the pairs' and the summing stage's mismatch together. The next step is a code for each pair, found with the common mode near each end, which the trim DAC would apply as the common mode moves.

The power-down devices added later changed the mismatch that each seed draws, since the kit draws per instance in netlist order. In the CI run of commit a197732 the same amplifier gives 2.45, 2.63 and 2.16 mV worst of 30 samples at tt, ss_cold and ff_hot, with 3, 4 and 2 samples above 2 mV. The worst of 30 samples of this row therefore moves by about 0.4 mV with the draw, and a margin of that size is needed before the row can be called met.

## Trim step over temperature
A display chip calibrates once at power-up and then warms up, so a code found at one temperature must still hold at another. The budget was written before the reference was designed. For a correction of C mV found at T1 and read at T2, the error is about |drift_offset - drift_step| * C plus half a step, where drift_offset is the relative change of the untrimmed offset from T1 to T2 and drift_step that of the input-referred step. The untrimmed offset drifted by about -8.5 % from -40 to 85 C in the design review (tt seed 8: -5.88, -5.57 and -5.39 mV), and C is taken as 6 mV, three sigma of the offset before trim.

| Step from -40 to 85 C | Drift term at C = 6 mV | Half a step | Sum |
|---|---|---|---|
| PTAT, +40 % (MP5 from vbp) | 2.91 mV | 0.23 mV | 3.14 mV |
| Flat | 0.51 mV | 0.23 mV | 0.74 mV |
| -5 % | 0.21 mV | 0.23 mV | 0.44 mV |

The step is therefore aimed at -5 %, between a flat step and the offset's drift. It leaves a drift term of 0.30 mV for an offset that does not drift and 0.21 mV for one that drifts like seed 8. The row dac_step_temp holds the change to 10 % in magnitude at each corner, which guards against the 40 % of a PTAT reference.

ib_dac is now the sum of two currents made in ticab_bias. MR2 (W = 8 um, L = 8 um) is fed 1 uA by MR1 and MR1C, and the follower MR3 holds its Vgs across R2 (res_high_po, W = 1 um like R1, L = 1740 um, about 565 kOhm). R2's 1.6 uA flows through the diode MR4 (2 units of M3) and MP5 (1 unit) mirrors about 0.8 uA of it into ib_dac. Four units of M3 in series (MPT1 to MPT4) add a PTAT share of about 0.25 uA from vbp. The input pairs' gm follows the beta multiplier's current over n UT, which goes as 1/R1, so the step goes as Vgs(MR2) R1/R2 plus the PTAT share, and the resistors' corner and temperature coefficient cancel. MR2's Vgs falls by 0.8 mV/K (0.91 V at tt), and the number of PTAT units sets the slope of the sum. The loop of MR2 and MR3 has no start-up of its own: once vbp is up, MR1 charges vgs_drain until MR3 conducts. ib_dac is 1.04 uA at tt (0.95 uA at ss_cold, 1.18 uA at ff_hot) in the leaf check and holds within 2.9 % over its compliance range.

The dacref deck (`signoff sim signoff/ticab.toml dacref --corner CORNER`, core extracted, other leaves schematic, with the enlarged NMOS input pair of 3d99653) gives:

| Corner | Step at -40 C | Step at 27 C | Step at 85 C | Change from -40 to 85 C |
|---|---|---|---|---|
| tt | 0.472 mV | 0.458 mV | 0.450 mV | -4.75 % |
| ss_cold | 0.482 mV | 0.466 mV | 0.457 mV | -5.43 % |
| ff_hot | 0.463 mV | 0.452 mV | 0.447 mV | -3.52 % |

With MP5 fed from vbp, as before (the planted fault tests/faults/fault_dacref.patch), the change is +38.3 %, +38.1 % and +38.8 %. On the first NMOS pair, with five PTAT units, the reference gave -4.97 %, -5.70 % and -3.65 %. The enlarged pair moved that to -6.65 %, -7.30 % and -5.45 % and its step at tt to 0.438 mV, and four PTAT units brought it back. Because the step no longer grows with temperature, it is 0.48 mV at ss_cold and 0.45 mV at ff_hot at their own temperatures, against 0.36 and 0.56 mV with the PTAT reference. Half a step of the residual budget therefore grows at ss_cold and shrinks at ff_hot. The trim range at ss_cold is 14.5 mV (trim bench, two samples).

The trim bench over 30 tt samples (`signoff sim signoff/ticab.toml trim --corner tt --samples 30 -j 2`, core extracted) puts the step's change at -4.9 % on average (-7.4 to -2.6 %). A straight-line fit of each sample's untrimmed change from -40 to 85 C against its untrimmed offset gives a relative drift of -3.3 % (standard error 1.0 %) plus a common shift of +0.02 mV. The offset at the found code, read at -40, 27 and 85 C, is at most 0.328 mV (sample 29), and two samples at ss_cold and at ff_hot give at most 0.200 and 0.293 mV. Note that the kit's mismatch draws oxide thickness, voff and nfactor only, so the spread of the step's change may be optimistic.

The reference adds 2.6 uA at tt (2.5 uA at ss_cold and 2.9 uA at ff_hot) to the bias block's supply current (leaf check benches/leaf/bias_check.sp, schematic). The bias start-up bench now holds ib_dac to the same 5 % band as the tail currents. For 1 us ramps the bias settles 1.23, 1.33 and 1.18 us after VDD reaches 4.5 V at tt, ss_cold and ff_hot (`signoff sim signoff/ticab.toml bias --corner CORNER`, schematic), against 1.14, 1.25 and 1.11 us before, and for 1 ms ramps it has settled before VDD reaches 4.5 V. The leaf check runs a short .noise from 10 Hz to 100 kHz at the gate of a diode sized like the DAC's reference units. At tt it reads 10.2 uV rms there, of which R2 makes 1.4 uV and R1 1.1 uV, so both poly resistors make noise. No device of ticab_bias is a fully-on switch. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so a .noise taken through the DAC's switches would read low.

## Oscillation of the DAC reference's Vgs loop
The first DAC reference had no capacitor on vgs_drain. Its loop gain, broken at MR3's gate in an .ac run of the bias leaf (schematic), crossed unity at 83 to 91 MHz at the three corners with the phase past -180 degrees, since the only pole below the follower's was that of the high-impedance vgs_drain node. A transient with trapezoidal integration and 0.1 ns steps after a 50 nA kick of 20 ns into vgs_drain left 3.1 V peak to peak at tt. The bias start-up bench did not show it, because Gear integration with 25 ns steps damps the oscillation. MR5, a 16 by 16 um gate of 0.73 pF on vgs_drain, moves the crossing to 1.9 MHz with 82 degrees of margin at every corner, and the same kick then dies out.

## PTAT share into the mirror's diode
A first prototype fed the PTAT share into the diode MR4, beside MR3's current. MR3 sinks the whole R2 current from that node, so the injected current came out of the diode and was subtracted from ib_dac. The step's change at tt was -32 % (prototype deck of the bias leaf, scaled by the deck's steps of the PTAT reference). The PTAT units now drive ib_dac directly.

## A loop variable that option temp read
The first dacref deck swept temperature with `foreach temp -40 27 85`. ngspice then stopped with "bad type given for option temp" at every step and signoff voided the run, because option temp read the loop's string variable named temp. The loop variable is named celsius, and the value passes through a vector (`option temp=$&level`).

## Noise analysis without an AC value
The first .noise of the bias leaf check stopped with "Too many iterations without convergence" and "noise simulation(s) aborted" while its input source had no AC value. The noise copy's supply now has `ac 1`.

## Stack nodes of the bias in power-down
The first power-down of ticab_bias held only the gates of its mirrors and cascodes and its outputs. At entry the nodes inside its PMOS stacks (ptat1 to ptat3, m4_drain, m5_drain and vgs_feed) rose 0.6 to 0.7 V above vdd at tt and were still 0.35 to 0.39 V above it 100 us later, and m2_drain fell to -0.34 V (pd bench, core extracted). Each device that turns off pushes its channel charge into the node that it shares with the next device of its stack, and only junction leakage brings that node back. Each such node now has a W=1 L=0.5 switch to its rail, and from 1 us after entry every node of the bias lies within 3 mV of the rails at all three corners.

## An edge on out in power-down
With out high-impedance, the copy of the pd bench whose out is forced from 0 V to vdd and back in 1 us pushed ntop_l of the summing stage to -0.23 V, because inn is tied to out and the NMOS pair's gate carried the edge into a node that has no path to a rail in power-down. The same edge lifted the sense's header to 5.11 V through the gate of M2, with M1 off. ticab_insw now opens both series switches in power-down and holds inp_i and inn_i at vss through a matched pair of switches, and ticab_sense holds header at vdd. What is left beyond a rail during the edges is the held Miller plates, 45 to 49 mV, and the row pd_nodes holds that below 100 mV.

## The sense's footer in power-down
The switch M20 that opens the sense's footer in power-down left footer_pd, between it and M4, with no path to a rail while cal is low. M20's channel charge took it to -0.23 V at entry, and it was still -0.05 V 20 us later. M23 now holds footer_pd at vdd in power-down.

## The NMOS pair's tail node at entry into power-down
With ib_ntail clamped to vss, the tail node tn of ticab_input had no path to a rail, and at entry the input pairs' gates fell from the input level to vss, so the pair's channel charge pushed tn below vss until its junction clamped it. On the pd bench it reached -0.45, -0.52 and -0.39 V at tt, ss_cold and ff_hot, and 90 us later it was still at -0.15, -0.28 and -0.04 V. The drawn core could not change. The clamp on ib_ntail was removed, so the core's diode runs down on its own and the NMOS tail stays on for some microseconds, and the clamps that take inp_i and inn_i to vss were made weak (W = 0.42 um, L = 20 um), so the gates fall over about a microsecond. The tail then pulls tn along with the gates. From 2 us after entry every internal node stays within 11, 7 and 23 mV of the rails at tt, ss_cold and ff_hot (tn is the furthest), and the row pd_entry_nodes holds that to 100 mV. The kicks of the switches themselves, printed as entry_peak_mv, reach 0.34 to 0.40 V beyond a rail for less than a microsecond (m2_source of the bias and the sense's footer), which is not enough to turn a junction on for long. Supply current in power-down and the wake time did not move.

## Mismatch draws after power-down
Adding the power-down devices changed the mismatch that each seed draws for the core, since the kit draws mismatch per instance in netlist order. The trim bench's two tt samples found codes 23 and 39 before and 28 and 29 after, and the iq bench's 30 samples at ss_cold moved from 91.0 to 109.2 uA to 87.0 to 105.0 uA. Without mismatch the trim bench and the iq bench give the same figures before and after to the fourth digit (offset 0.227 mV at code 31 and a step of 0.458 mV, 191.15 uA at tt and 95.67 uA at ss_cold), so the design did not move.

## A planted fault that no longer applied, again
The Miller switches of ticab_output now follow an internal NOR of comp_off and pd, which changed a comment line that tests/faults/fault_circuit_model.patch holds as context. The patch is rebased on the new line.

## Placement of the larger logic
With the modes, ticab_cal synthesised to 208 cells (1950 um2), 82 % of the 50 um core, and detailed placement failed during clock-tree synthesis (DPL-0036). The die is now 80 um on a side, with a 70 um core at about 40 % utilisation.

## Clock tree current in power-down
With the flow's stock buffer choice, clock-tree synthesis built the free-running clock's tree from nine clkbuf_16 for six sinks, three of them delay buffers that balance it against the gated branch. In power-down the logic then drew 2.89 uA from dvdd at ff, 100 C and 1.95 V. With CTS_BUF_LIST set to clkbuf_2 it draws 1.785 uA, with the same slack (796.3 ns setup, 0.146 ns hold). Most of what is left is the leakage of the 37 registers and of 22 hold-fix delay buffers.

## Case analysis on the clock gate and the power report
`set_case_analysis 0` on the clock gate's GATE pin made OpenSTA's report_power fail in its activity search, because the cell's GCLK function refers to its internal latch node. flow/power.tcl instead gives every pin of the gated tree zero activity and holds the five free-running registers at a duty of 1.

## Reset and the reconnect cycle
A reconnect cycle after an asynchronous reset needs a register that remembers the search across the reset, and at power-up that register is unknown, so the reset test would see an unknown cal. cal is therefore the OR of its register and comp_off, and cannot fall before comp_off's register does. The order at the pins rests on that gate's delay and is not constrained in the flow. Leaving a search for pd or a load passes a real reconnect cycle.

## The same sequence after reset and after power-down
pd passes two synchroniser stages. So that cal_done rises as many cycles after pd falls as after rst_n rises, the release of rst_n passes two stages as well, which moved cal_done from edge 144 to edge 146 and the calibration time at tt from 142.5 to 144.5 us.

## power_down and the restarted clock
power_down is a register on the free clock. It rises one cycle after the gated clock stops and falls at the edge where the second pd stage falls, a cycle before the gated clock runs again. A first form that fell one edge later shared that edge with the restarted clock, which the testbench flagged (28 failures).

## Requests sampled on the gated clock
The synchronisers of cal_req and trim_load run on the gated clock, so that only five registers run in power-down. A level still high when reset or power-down ends is therefore taken as an edge: a load is applied in the wait that follows, and a request is ignored there.

## The model bench after the pd port
Once ticab_analog had its pd port, the model bench no longer loaded. The fit deck, the wrapper subcircuit that the model card carries and the decide deck still had the old port list, and model/ticab.va had no pd. Each now has pd, held low through 2 kOhm or tied to ground, and the wrapper passes it to the model.

## Saved vectors in the fit's session
The first power-down operating point of the fit stopped with "no such vector: vdd#branch". The step's `save v(out) v(inp)` earlier in the same libngspice session limits every later analysis to those vectors, operating points too. The power-down part saves its own vectors before its first operating point.

## The start of the bias after pd falls
The fit first took the first rise of the supply current through half of its quiescent value as the bias start. At tt that gave 0.6 ns and a tau_wake of 0.9 ns, because vdd supplies a spike of up to 1 mA for about 2 ns (at ff_hot) while pd's level shifter switches and the pd lines swing. The fit now takes the last rise through that level, 0.49 us after pd falls at tt, which is where ib_ntail and ib_fn come up on the pd bench.

## Ringing on inp in the wake
The transistors' first wake time at tt was 4.00 us. After pd falls, inp alternated by 2.5 mV from one time step to the next until the source's breakpoint at 5 us, while out sat still. inp sees only the 1 kOhm source resistor and the input switches' capacitance, a time constant far below the 10 ns step, and the trapezoidal rule rings undamped on such a node. out is now compared with the source node, which gives 1.73 us at tt.

## The model's wake
With tau_wake fitted to the bias start, the model wakes 0.6 to 1.7 us later than the transistors (2.59 against 1.73 us at tt, 3.57 against 1.87 us at ss_cold and 2.14 against 1.52 us at ff_hot, out 0.5 V below the source at the start). On waking, the transistors' out rises 0.5 V in about 0.35 us, about 2.5 times their normal slew rate, while gate_p and gate_n return from the rails and vdd supplies a peak of 2.1 mA. The model has a single gate node and no common mode, so it slews at its fitted rate. Its plate is held at mid-supply in power-down, which carries the same charge as the two free plates held at vdd and vss. No parameter was added for the faster wake.


## Operating points of the trim bench
With the larger extracted input pair, CI took 2023 s, and the 90 trim searches were about half of it. Each operating point took about 1650 Newton iterations. Direct Newton from the initial guess never converges on this circuit, even with 400 iterations or from a solution 1 mV away in a DC sweep, so every point spent 100 iterations before dynamic gmin stepping found it. The bias block alone shows the same. The trim deck now sets `.options noopiter`, which gives the same figures to six digits and takes about 30 % off each point. The bench also measures the DAC's carries (about 30 of its 62 points) only with `--at carries=1`, since no row holds them and only the yield run's mismatch table reads them. CI then took 1763 s.

## Two nodes named pd in the merged benches
The power-down port of ticab_analog and the power-down request of ticab_cal were added apart, and both held a node named pd low through an element named rpd. In the merged system, dip and late-dvdd decks, and in the agreement bench's deck, that gave two rpd elements and tied the buffer's pd to the chip's request instead of to the logic's power_down. The chip's request now stays on pd, which only ticab_cal reads, and ticab_analog's pd is wired to power_down.

## The datasheet and a second port table
The table of ticab_cal's ports first stood under the README's heading for the ports of ticab_analog, and the datasheet writer, which reads four cells a line there, stopped with an unpacking error. The logic's ports now have a section of their own, which the datasheet shows under Pins, and a port line with the wrong number of cells is reported as such.

## Layout of the level shifter
The first drawing failed Magic's met2.5 and via2.4a, because each 0.2 um metal2 stub is narrower than the via1 and via2 that it lands on. Metal2 now covers each via and reaches 0.03 um (via1) and 0.045 um (via2) beyond it along the stub. The pins of two neighbouring gates then stood 1.08 um apart, less than the 1.5 um that the top cell needs, so the devices that carry a pin are kept at least two places apart in their row. The extracted leaf has a worst delay of 3.98 ns (ss_cold, dvdd at 1.62 V), against 2.35 ns for the schematic without its wire loads (benches/leaf/ls_check.sp through `signoff run -j 2 signoff/ticab_core.toml` and `signoff sim --schematic`).

## Layout of the dvdd detector
In the first drawing hold came back 2.74 us after dvdd was lost at ss_cold (benches/leaf/dvdd_ok_check.sp, extracted, dvdd at 1.8 V), against 0.83 us for the schematic without wire loads. Three things slowed the keeper. The sense track crossed the whole 95 um leaf and carried 23 fF. The keeper's wells were as tall as the NMOS row. The poly contact along the whole 20 um gate of M6 coupled 8.8 fF from dvdd into keep_bottom, so the fall of dvdd pulled the keeper's source down with it. The rows were reordered so that every device on sense lies within 25 um, the keeper's wells were cut to the height of their 0.42 um devices, and gates longer than 1 um are now contacted over 0.5 um only, with their poly end caps at 0.13 um. sense takes the track nearest the devices. The final drawing gives 1.27 to 1.37 us at ss_cold (dvdd at 1.98 and 1.62 V) against 0.66 to 0.79 us for the schematic without wire loads, and 0.36 us at tt and 0.15 to 0.17 us at ff_hot (`signoff run -j 2 signoff/ticab_core.toml`). sense still carries 7.5 fF of wiring against the 3 fF that the schematic had estimated, and each keeper well adds its own capacitance. The release level is unchanged within 4 mV. A Tcl integer division (l / 2 with l = 1) first put the contacts of the L = 1 gates at the gate's edge, which Magic reported as via enclosure errors, and the vdd well's tap stub first sat 0.1 um from the vdd pin's metal2, so the tap moved to the ring's far side.

## Layout of the input switches
The kit has res_high_po generators only for widths of 0.35 to 5.73 um. The 1.41 um generator, called with w = 1, draws the width as given, and a snake of 30 runs of 21.46 um extracts as one device of W = 1 um and L = 629.92 um, against 630 um in the schematic. The generator paints around the origin whatever the box, so the first drawing left both resistors on top of each other there. The script now draws each resistor first, into the still empty cell, and moves it into place. The extracted switches measure 2.99 kOhm at tt against 3.24 kOhm for the schematic (benches/leaf/insw_check.sp). The extracted devices carry no nrd or nrs, which add the diffusion's sheet resistance in the schematic's devices, and that is the likely cause of the difference.

## Layout of the bias
LVS compares a chain of series resistors by its summed length. R1 and R2 are drawn as segments of one length, interleaved with dummies at the ends, so a schematic that held one W = 1, L = 53 um R1 against five drawn segments failed on length (53 against 48.25 um). The schematic now holds the segments as arrays, R1[4:0] and R2[160:0], each W = 1, L = 9.65 um. Every res_high_po instance carries one contact head of about 300 Ohm, so the segments are shorter than a fifth of 53 um by enough that five of them equal the single R1 (17.22 kOhm), and R2, 161 of them, lies 0.2 % above its single 1740 um device. On the leaf check at tt (benches/leaf/bias_check.sp, `signoff sim`), the 2 uA sink outputs read 1.973 uA against 1.970 uA for the single resistors and ib_dac 1.039 uA in both, on the segmented schematic and on the extraction alike. The head is noiseless in the kit's model, so R2's noise share at the DAC's gate fell from 1.42 to 1.36 uV and R1's from 1.12 to 1.08 uV.

The leaf check read each resistor's noise share by instance name (onoise_total_r.x2.xr2.rbody), which neither the arrays nor Magic's device names keep. The check now writes the noise shares to a raw file, and its post step traces each resistor from the net that ends it (m2_source for R1, vgs for R2) to vss through the netlist that the run read, and sums the shares of its segments.

The first drawing had one device of each output mirror where the schematic has two or eight in parallel (MN1 to MN4, MP1 to MP4, MR4), and LVS reported the widths. The schematic's mult values are on continuation lines of the netlist, which a listing by first lines hides. MR5, the 16 by 16 um gate capacitor, is drawn as four fingers of W = 4 um, which LVS merges into one device.

With the drawn bias and sense stage extracted, the start-up bench at tt settles 1.48 us after VDD reaches 4.5 V for a 1 us ramp, against 1.22 us with both leaves from their schematics, since the wiring loads the mirrors' gates (`signoff sim signoff/ticab.toml bias --corner tt`). The trim step changes by 4.62 % from -40 to 85 C (dacref, against 4.75 %), and power-down draws 0.011 uA with the same node excursions (pd). The mismatch samples of the system bench calibrate to other codes than before (20 to 41 against 17 to 34 at tt), because the extracted leaves hold other devices in another order and so draw other mismatch. Their residuals lie between 0.040 and 0.204 mV.

## Layout of the sense stage
The first drawing of ticab_sense put a p-tap ring round the PMOS rows and an n-tap ring round the NMOS rows, since the ring took the row's own type, and Magic reported untied wells (nwell.4) and the latch-up distances LU.2 and LU.3. A ring now takes the opposite type of its row. A 0.26 um metal2 column under a 0.32 um via2 failed the via's metal2 enclosure (via2.4a), so each via2 sits on a metal2 pad of its own size. An island written with one gate too many gave a second copy of M22 (W = 1 against 0.5 um in LVS).

The extracted sense stage is slower than the schematic, because its wires load nodes that the schematic's estimates put at 2 to 3 fF. In the first drawing, with every trunk to the left of the rows, decision_b carried 23 fF, held_b 15 fF and cmp 23 fF. Trunks over the middle of their nets' terminals, with each pin below its trunk, took decision_b to 15 fF and held_b to 14 fF. Wider track pitches added length and made them worse. In the signoff run of the core configuration (extracted), the delay from out crossing the threshold to cmp is 43 ns at tt and 93 ns at ss_cold with dvdd at 1.62 V, against 20 and 59 ns on the schematic (`signoff sim signoff/ticab_core.toml sense_check --schematic`). The latch's regeneration is about four times slower at ss_cold with dvdd at 1.62 V: out 1 nV from the trip point reaches a full level in 692 ns against 172 ns on the schematic, and out 1 pV from it is still undecided after 800 ns. Out 1 uV from the trip point resolves in 1.4 ns. At tt the extracted system bench (`signoff sim signoff/ticab.toml system --corner tt`, bias and sense drawn) calibrates to the same code (31) and residual (0.227 mV) as with both leaves from their schematics.

## Output stage layout
The kit's MIM generator draws a 2 by 2 array with its bottom plates joined in metal4 and its top plates joined only down each column, so the first extraction had two top-plate nets per Miller capacitor and LVS failed. A metal4 strap below the array now joins both columns' top-plate stubs before the via down to the plate net.

Magic rescales its internal grid when the first MIM cell (magscale 1 2) is placed, and `box values` then reported internal units, so the first capacitor's offsets were read 200 times too large and the cell came out 37 mm wide. The script sets `units microns` before it reads any box. The generator also centres its instance on the box, not at the box's corner.

The extraction names each finger of the output PMOS on its own (X5, X7 and so on), so the probe of xmpo's drain current no longer exists, and a label on the gate does not name the device. The model bench reads the same current as the sum over every PMOS of ticab_output from vdd to out with its gate on gate_p, found in the simulated netlist. A finger drawn with its drain on vdd reports its current with the same sign as one with its drain on out, and a first sum that negated those fingers read 0.08 uA instead of 131.7 uA. The iq and gain decks no longer print the output devices' current, since a plain deck cannot find the fingers' names.

The planted Miller capacitor fault changed the schematic only. With the output stage simulated from its layout, the fault now shrinks CCN's units in the layout and in the schematic alike, and is built with `make -B netlists layout`.

With the output stage drawn, out's leakage in power-down with out forced to 0 V and to VDD is at most 0.12 nA at tt, 0.045 nA at ss_cold and 0.54 nA at ff_hot (row output_pd_leakage, `signoff run signoff/ticab_core.toml`, commit dfc9eef, leaf extracted). The whole-buffer benches at tt (`signoff sim signoff/ticab.toml BENCH --corner tt`, core, output stage and trim DAC extracted, layouts of commit afb7ae2) against the same benches on main a197732 (core extracted, output stage and DAC from their schematics) give:

| Figure | Schematic output stage and DAC | Both extracted |
| --- | --- | --- |
| Phase margin at tt, mid-supply (loop) | 54.8 deg at 0.762 MHz | 54.7 deg at 0.730 MHz |
| Phase margin at ff_hot, mid-supply (loop) | 50.0 deg at 0.967 MHz | 49.7 deg at 0.927 MHz |
| Settling at tt (step) | 2.97 us | 3.10 us |
| Supply current at tt, 30 samples (iq) | 182.3 to 203.9 uA | 183.6 to 203.0 uA |

The output stage alone (DAC from its schematic) gave 55.9 degrees at tt and 3.08 us. The Miller capacitor fault gives 47.5 degrees at tt and 42.6 degrees at ff_hot on the drawn leaves.

## Trim DAC layout
The units are drawn as half units, two 2 by 16 um fingers on one drain strip, 248 of them in a 16 by 16 array with 8 dummy slots. Each group's half units come in pairs mirrored through the array's centre. The active gates of a row meet on a poly bar below the diffusion, contacted once a half unit to a metal2 gate bus, and the dummy gates are tied to the tap bar under each row, so the dummies extract as shorted devices. Nothing failed in DRC or LVS.

The first drawing ran every channel track and every drain bus across the whole leaf, with the buses 0.4 um apart. pbot_l and pbot_r then carried 260 fF of wiring and each segment's drain about 930 fF, most of it coupling between neighbouring buses. The drain nodes sit on pbot_l or pbot_r through switches of a few kOhm, so their capacitance loads the summing stage's folding nodes, and the phase margin at mid-supply fell from 55.9 degrees with only the output stage drawn to 53.3 degrees with both leaves drawn (loop bench at tt, core, output stage and DAC extracted). The same deck with the DAC's wiring capacitance left out gave 55.9 degrees, and with only the capacitance of the drain nodes left out 55.9 degrees too. The tracks now end at their last connection, pbot_l and pbot_r take the tracks nearest the switches (89 fF each), and each row has buses only for the nets that it holds, 0.4 um wide at a 1.6 um pitch and each ending at its last strip. A segment's drain now carries about 450 fF and a binary bit's 110 to 310 fF, and the margin is 54.7 degrees at tt and 49.7 degrees at ff_hot.

The leaf check (benches/leaf/trimdac_check.sp) steps the 64 codes with pbot_l and pbot_r held at 0.33 V, their level in the buffer at mid-supply, and ib_dac fed 1.04 uA at tt, 0.95 uA at ss_cold and 1.18 uA at ff_hot. Over 10 mismatch samples a corner the worst carry error is 0.154, 0.197 and 0.133 step (row trimdac_carry, `signoff run signoff/ticab_core.toml`, commit dfc9eef, leaf extracted), and the step is 34 nA at tt. The trim bench with its carries (`signoff sim signoff/ticab.toml trim --corner tt --at carries=1 --samples 10`) gives carry errors of 0.049 to 0.156 step with the DAC extracted (layout of commit 8fc9b91, whose buses ran the whole row) against 0.052 to 0.134 step with its schematic on main a197732, and offsets after trim of 0.005 to 0.194 mV against 0.054 to 0.241 mV. The extraction has one device a 2 um finger, so every unit and the reference select the same narrow-width model bin, which changes the unit current but not the ratio between units. As noted for the kit's mismatch, these carry errors may be optimistic.

## Top cell layout
The first placement took each leaf's pin at its label's point. Some leaves label a port on a metal2 shape narrower than a via, and Magic splits a shape into tiles, so a stub met only part of a pin or had no room for its vias. The script now reads each pin as the whole metal2 shape under its label, joined over Magic's tiles, and widens the stub to 0.6 um below a pin narrower than that. The vias at the ends of the 5 um supply tracks first sat at the tracks' edges, and are now set in from them.

The first script loaded the leaves from their Magic cells, so the top cell's GDS held leaves that Magic had written again, with the kit's generated subcells among them, rather than the GDS that each leaf's own checks had judged. Each leaf is now read with `gds readonly true` from its judged GDS and written back unchanged, and the script stops if the top cell's GDS is not written.

The summing stage's ports lie inside the leaf, on metal2 buses crossed by its metal3 trunks. The first escape routes joined some ports at points under those trunks. Each escape now starts on its bus where the bus runs clear of the trunks (ib_top at 20.0 um, ib_pcas at 10.3, ib_fn at 12.4 and ib_ncas at 10.8 um from the leaf's left edge) and runs down a metal4 lane to the channel.

The top cell's configuration first failed every simulation: ngspice stopped on "Undefined parameter [dvdd]", since the locked corners of the top cell carry no dvdd, unlike those of the whole buffer. The two rows on the extracted block now run at dvdd 1.62 and 1.98 V at each corner.

The first comparison of the drawn wiring with the estimated wire loads (row wire_loads, `signoff run signoff/ticab_analog.toml`) gave a ratio of 19.3: t5 carried 193 fF of drawn wiring against an estimate of 10 fF. The leaves then stood in one row, 1995 by 416 um (0.83 mm2 against 0.27 mm2 for the leaves), and a net between leaves ran a metal3 track along much of its 2 mm, at about 0.1 fF a micrometre; the estimates had been set for short wires between neighbouring blocks. The leaves now stand in two rows on either side of the channel, the lower row mirrored and reaching its tracks in metal4. A first split, with the bias in the lower row, gave 1038 by 569 um, and Magic then wrote a lowTapDensity marker (81/14) into the block's GDS, which it adds to any cell more than 500 um on both sides and which would relax the latch-up checks of a chip around the block. The bias moved to the upper row, so the lower row is at most 63 um tall and the block 1297 by 485 um (0.63 mm2). The longest nets between leaves fell from 150 to 215 fF to at most 190 fF (cal_h), the trim lines from 150 to 190 fF to 11 to 39 fF, and out from 171 to 33 fF; pbot_l and pbot_r rose from 72 to 105 fF, since the bias now stands between the input pairs and the DAC. The phase margin on the extracted block changed by less than 0.1 degree (49.5 degrees at ff_hot either way, `signoff run signoff/ticab_analog.toml` on the working tree). Every estimate in netlist/ticab_analog.spice and netlist/ticab_core.spice is now the drawn wiring of its net plus 20 %, rounded up to 10 fF.

## Bench time with every leaf extracted
With every leaf taken from its extraction, the whole-buffer configuration did not finish within 75 minutes on 8 cores: a CI run of commit 0a3fbe1 on a clean clone was stopped after 84 minutes with the agreement, system and later benches still running, against 25 to 30 minutes for the whole CI before. The trim DAC's extraction holds 654 devices against 54 in its schematic, since each half unit is two fingers, each a device, and its 116 dummies extract as shorted devices; the whole buffer grew from about 650 to 1253 devices. Each device costs the same at every Newton iteration, and an operating point of this circuit takes 800 to 2500 iterations, since direct Newton fails even from a converged neighbour (a 1 C or 0.5 V step of a DC sweep falls back to gmin stepping), and options tried (rshunt, gmin, gminfactor, source stepping, a larger maximum step in the system bench) saved at most 20 %. Merging the DAC's parallel fingers would change the mismatch that each finger draws. signoff/ticab.toml therefore takes the DAC from its schematic and every other leaf from its extraction, which keeps the device count near its earlier 650. The DAC's layout is judged by its own row in signoff/ticab_core.toml (carry error over mismatch, extracted) and on the whole extracted block in signoff/ticab_analog.toml, which holds the phase margin, the settling and the offset after the trim search (8 samples at tt) with every leaf and the wiring between leaves drawn. With the DAC from its schematic the CI run of commit 3586c5d took 2671 s, 35 minutes of it in the whole-buffer configuration, whose runs added up to 263 minutes of CPU: 92 in the trim bench's 90 samples, 71 in the agreement bench and 46 in the system bench. The trim bench then stopped simulating an operating point twice (the found code's at mid-supply, which is also a point of the common-mode sweep, the three codes at the corner's own temperature, which are also points of the temperature loop, and the pairs' gm, now read at the found code's operating point); its figures and curves were the same to the last digit on four samples (tt and ff_hot, samples 1 and 2). The CI run of commit b10c474 took 2182 s.

The trim bench of the stopped run had finished its 90 samples with every leaf extracted (wire loads estimated): the offset after trim was at most 0.221, 0.249 and 0.217 mV at tt, ss_cold and ff_hot, the offset over common mode at most 1.93, 2.38 and 1.67 mV (one sample of 30 above 2 mV, at ss_cold), and the offset of the found code from -40 to 85 C at most 0.296, 0.488 and 0.323 mV. The gain, loop, step and psrr benches of the same run gave 93.2 dB (ff_hot), 49.5 degrees (ff_hot), 5.30 us (ss_cold) and 62.0 dB at 1 kHz (ss_cold). The extracted DAC draws its mismatch finger by finger, so the samples draw other offsets than with its schematic.

## The model bench after the output stage was drawn
The model bench read the output PMOS's current through an expression that the code then overwrote with the list that collects the currents, so ngspice received `let iq_p = []` and every corner failed. No run had reached that line since the output stage was drawn, because the whole-buffer configuration had been run bench by bench. The list has a name of its own now. With the output stage and the bias extracted, the model's settling lies 10.4 %, 12.1 % and 4.2 % from the transistors' at tt, ss_cold and ff_hot (`signoff sim signoff/ticab.toml model`, working tree of commit 3586c5d with the fix), against 0.41 %, 9.2 % and 4.5 % with only the core extracted; at tt the transistors settle in 3.07 us and the model in 2.75 us. The row's 15 % still holds at every corner. Which fitted parameter moved has not been looked into.

## Pin directions in the top cell's LEF view
The first LEF view with directions gave every pin a direction and a use but vdd. Magic's `port class` and `port use` act on the label under the cursor box, and vdd's box ran the whole height of the vdd ring's left side, where the labels of inp, inn and out also lie at the block's edge, so the class and use went to one of those and vdd kept none. The datasheet's LEF reader stopped on it ("pin vdd has no direction or use"). vdd and vss are now labelled on the middle of their rings' top side, where no other label lies, and all 18 pins carry a direction and a use.

## Phase margin while the output sinks load current at ss_cold
The loop bench first took the phase margin at 0.5 V, VDD/2 and VDD - 0.5 V only. Over 35 input levels the extracted top cell gave 44.62 degrees at ss_cold with inp at 1.3 V (`signoff sim signoff/ticab_analog.toml loop` at commit 174ef4c with the 35-level bench), against 53.5 degrees at VDD/2. The dip lay where the NMOS pair comes on, but it followed the load current and not the pair. With inp at 2.25 V and the load returned to 3.2 V instead of VDD/2, so that out sinks 47 uA as it does at 1.3 V, the margin fell to 44.9 degrees, and with inp at 1.3 V and the load returned to 1.3 V it was 55.0 degrees (ss_cold, leaves extracted).

The cause was the PMOS class-AB reference of ticab_summing, three PMOS diodes in series (MS1, MS2 and the cascode-gate diode MS3) from vdd to the bias sink at ib_abp. MS3's source sat near 1.8 V, which raised its threshold to 1.8 V by body effect, so at ss, -40 C and 4.5 V the stack needed nearly the whole supply. The sink sat at 21 mV and the stack carried 0.9 uA instead of 5.3 uA (operating points of the schematic at VDD/2). MP19 of the class-AB control then carried 57 nA against 6.3 uA in MN20, the output stage idled at 56 uA instead of 87 uA, and gate_n followed gate_p by only 2 % at low frequency. Where out sinks about 50 uA, MP19 comes partly on and the two gate paths form a doublet below the unity-gain frequency, with 9 degrees of extra phase lag at 100 kHz. tt and ff at -40 C and 4.5 V showed the same dip (46.0 degrees on the schematic), and 5.5 V and 85 C did not.

MS3 is now an NMOS diode from vabp to ib_abp (W = 12.8 um, L = 2 um, like MT3). It keeps the cascode gate of MP19C and MP25C a diode below vabp and needs about 0.6 V less. At ss_cold the stack now carries 5.3 uA, ib_abp sits at 0.46 V, MP19 and MN20 carry 2.7 and 3.7 uA and the output idles at 87 uA. At tt and ff_hot the operating points moved by less than 1 %. On the extracted top cell the lowest margin over 0.5 V to VDD - 0.5 V is 58.6 degrees at ss_cold, 54.5 at tt and 49.4 at ff_hot, and with the leaves extracted it is 51.0 to 59.7 degrees at tt, ss and ff at -40 and 85 C and 4.5 and 5.5 V (doc/crossings.md, commit 8b777da).

The 35 levels cost about 4.5 minutes of CPU for each run of the loop bench on the extracted top cell, against 25 s for three levels. Most of it is the operating point at each level, which falls back to gmin stepping as before.

The redrawn summing stage changed the mismatch that each seed draws, as every change of an extracted leaf does. In the CI run of commit 8b777da the stretch row offset_cm was met at every corner (1.79, 1.84 and 1.84 mV worst of 30 samples at tt, ss_cold and ff_hot, against 2.35, 2.29 and 1.62 mV in the CI run of 9d6a7c1). Another draw of the same circuit (`signoff sim signoff/ticab.toml trim --corner tt,ss_cold --seed 2`) gave 2.08 mV at tt and 2.01 mV at ss_cold, with 2 of 60 samples above 2 mV, so the row stays open. Neither draw shows the change making the row worse.
