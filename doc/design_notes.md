# Design notes

Each design failure met while building the first cut of TICAB, with its cause and fix. Figures are from ngspice on the schematic netlists, at the corner named.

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

## Miller free plates pass the rails during calibration
With the plan's hold, the system bench showed the PMOS-side free plate reaching 5.78 V at 5 V and the NMOS-side plate -0.57 V during calibration, so the hold switches' junctions conducted. Each plate was held at a replica of its gate's quiescent voltage, a diode fed with 1 uA from the bias. While comp_off is high the open-loop output slews at about 2.8 V/us and drives 14 uA through each 5 pF capacitor. The PMOS replica can source current but sink only its 1 uA bias, so the plate followed the output up until the junction clamped it. The NMOS side failed the same way downwards. Each free plate is now held at the rail that turns its output device off (plate_p at vdd, plate_n at vss), through a switch that conducts in both directions and draws no static current. The plates now stay within 17 mV of the rails at every corner. At reconnect each gate starts about 1.1 V from its quiescent value with its output device off, and the five track cycles bring it back. The replica outputs of ticab_bias were removed.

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
