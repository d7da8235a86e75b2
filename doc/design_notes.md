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
The loop gain of a Miller two-stage fixes only the ratio of the second stage's gm to the gate node's capacitance. With both free, the fit ran away to a gm of about 2e5 S. The gate capacitance is therefore fixed at 2 pF and the first stage's gm is scaled to the 12 pF of Miller capacitance. A headroom factor on the whole output current would have needed 1.3 V of width to give the measured 5.5 mV of swing loss at 125 uA, and would have loaded the output near the rails. Each output device now takes the smaller of its drive and a triode line (44 and 57 Ohm at tt). libngspice can be loaded once a process, so the yield run fits each corner in its own process.

## Undecided decisions in the model's yield run
In 14 of the 1500 seeds of `make yield` (doc/yield.md, model fitted to the core extracted, working tree at commit 8ec0dad), one trial code left an effective offset within 2.8 uV of zero. The open-loop output moved too little in six decide cycles, cmp stayed between the logic levels, and ticab_cal registered an unknown trim bit. cmp enters the trim register with no synchroniser and ticab_sense has no regeneration, so the cause lies in the design and not only in the noiseless model. No fix is made yet. Finding Y1 of the design review names the candidates, a regenerative latch after ticab_sense or a two-stage synchroniser with one more decide cycle. The readers of the system bench and the model's run now fail on a trim line left between its levels instead of reading it as a code.

## A supply dip that could not fail
The first supply-dip row ran without mismatch at tt, where calibration finds code 32, the reset code, so a logic that kept its code through the dip would have passed. The row now runs two mismatch samples (codes 36 and 30 before the dip, core extracted, in the CI run of 60e5ed1), and a second row holds the code during the dip's reset at 32.

