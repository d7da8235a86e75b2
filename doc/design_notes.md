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
The system bench shows the PMOS-side free plate reaching 5.78 V at 5 V and the NMOS-side plate -0.57 V during calibration. The plates are held by a diode-connected replica fed with 1 uA, about 50 kOhm. While comp_off is high the output swings to a rail in a few hundred nanoseconds and drives about 50 uA through each 5 pF capacitor, which such a replica cannot absorb. The plate is then clamped by the hold switch's junction. This is still open. A stiffer hold is needed, such as a source-follower replica with a few microamperes of bias that are switched on only during calibration.

## Input switches and the level of inp during calibration
The plan shorted inp_i to inn_i during calibration, at whatever level inp had. At a common mode near a rail only one input pair conducts, so the code would cancel that pair's offset alone. ticab_insw now has one series switch on each input, which opens during calibration, and one switch from each internal input to an internal vdd/2 divider. The divider draws current only while cal is high. Both paths carry the same switches, so capacitance and leakage match.

## Bias start-up and supply sensitivity
The first start-up pull-up needed L = 50 um, beyond the kit's model range of 20.2 um, so it is a series stack at L = 20 um. An uncascoded beta-multiplier moved 8 % from 4.6 to 5.5 V at ff_hot, which would spoil the slow ramp, so the core is cascoded (about 1 %). The start-up release device was first too weak to turn the kick off. It is now one core unit wide. In the start-up transient, trapezoidal integration left a slowly decaying error of several percent in the mirror currents while the node voltages were steady. The bias bench uses Gear integration.

## Mid-supply divider error
The vdd/2 divider of ticab_insw read 1.5 mV off mid-supply because its two enable switches had unequal on-resistance (0.7 kOhm PMOS against 0.95 kOhm NMOS). Widening the NMOS to 3 um made them 0.6 kOhm each, and the error 0.4 mV.

## Logic in co-simulation
A clock between the bridge thresholds reached Icarus as x, and Icarus counted 0 to x to 1 as two rising edges. The wait and track phases came out short. clk and rst_n now pass a latch with thresholds at 0.35 and 0.65 of dvdd. Icarus also misses a reset that is already low at time zero, so the logic include holds rst_n high for the first 10 ns.
