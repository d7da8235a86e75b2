# TICAB

TICAB is a 5 V rail-to-rail class-AB buffer with start-up offset calibration, built on SKY130 g5v0d10v5 devices. It drives the VCOM and reference outputs of a display power-management chip. At power-up its SystemVerilog controller opens the loop, puts both amplifier inputs at mid-supply, removes the Miller capacitors and uses the amplifier open-loop as a comparator. A six-bit successive-approximation search then sets a current trim at the summing nodes, so that the offset left after trim is 1 mV or less.

The amplifier has complementary input pairs, a folded-cascode summing stage and a Miller-compensated class-AB output. The floating current source and the class-AB control of the summing stage are both cascoded, so every device in them works at a moderate drain voltage. The summing nodes therefore keep their output resistance over the whole common-mode range. The technique follows "A High Voltage CMOS Rail-to-Rail Input/Output Operational Amplifier with Gain Enhancement" (sections II.2 and II.3).

## Block diagram

```
            dvdd (1.8 V domain)                        vdd (5 V domain)
 clk ──►┌───────────┐ trim[5:0], cal, comp_off ┌──────────┐  ┌───────────────┐
 rst_n ►│ ticab_cal ├──────── search ─────────►│ ticab_ls │─►│ ticab_trimdac │──┐ trim current
        │ (SAR)     │                          │ (x9)     │  └───────────────┘  │
cal_done◄┤          │◄── cmp ──┐               └─▲──┬─────┘  ┌────────────┐     ▼
        └───────────┘          │           hold  │  │        │ ticab_bias ├─► biases to every block
                               │  ┌──────────────┴┐ │ cal,   └────────────┘
                      dvdd ────┼─►│ ticab_dvdd_ok │ │ search
                               │  └───────────────┘ │
                         ┌─────┴───────┐            │
 inp ───────────────────►│ ticab_insw  ├─ inp_i ─►┌─────────────┐  ┌───────────────┐  ┌──────────────┐
 inn ───────────────────►│ (series and ├─ inn_i ─►│ ticab_input ├─►│ ticab_summing ├─►│ ticab_output ├─► out
                         │ vdd/2 TGs)  │          │ (N+P pairs) │  │ (cascoded FCS │  │ (class AB,   │
                         └─────────────┘          └─────────────┘  │  and AB ctrl) │  │ switched Cc) │
                         ┌─────────────┐◄─────────── out ──────────└───────────────┘  └──────────────┘
               cmp ◄─────│ ticab_sense │◄── strobe  (powered while cal is high, latched by strobe)
                         └─────────────┘
```

ticab_input and ticab_summing form ticab_core, the amplifier's input pairs and summing stage. Every leaf is drawn, and ticab_analog places and wires all of them. Every bench of signoff/ticab.toml simulates every leaf but the trim DAC from its extracted layout (capacitance only), with estimated wire loads between the leaves (netlist/ticab_analog.spice and netlist/ticab_core.spice), and the trim DAC from its schematic: its extraction holds 654 devices against the schematic's 54, which would double the buffer's device count and the time of every bench (doc/design_notes.md, Bench time with every leaf extracted). The rows of signoff/ticab_analog.toml simulate the extracted top cell, in which every leaf and the wiring between leaves are drawn, the DAC included.

## Layout

Each leaf has one Magic Tcl script under layout/, and the top cell one more. Every device is a g5v0d10v5 thick-oxide device of the kit, every leaf is DRC-clean in KLayout's deck and Magic's full rules and LVS-clean, and each is extracted with capacitance only. `make layout` draws them all into build/layout, and `make extract` writes the leaves' extracted netlists, which the benches read. `make png` writes the pictures in doc/ (doc/CELL_layout.png).

### The leaves

layout/ticab_input.tcl and layout/ticab_summing.tcl draw the core. The NMOS and the PMOS input pairs are each a common-centroid, interdigitated array with a dummy finger at each end of every row, inside a guard ring. The NMOS pair has 20 fingers of 5 by 4 um a side (400 um2) in five rows, alternately ABBA and BAAB, and the PMOS pair 8 fingers of 10 by 4 um a side in two. The summing stage's matched current sources, mirrors, cascodes and class-AB replicas are interdigitated in matched pairs with end dummies, each replica stack beside the devices that it copies, and the floating-source and class-AB rows are drawn ABBA so that each pair shares one centroid.

layout/ticab_bias.tcl and layout/ticab_sense.tcl draw the bias and the sense stage in rows of fingers, each row inside its own tap ring. Every source, drain and gate rises in metal2 to a metal3 track of its net in the channel above its row, and a metal4 trunk over the middle of a net's terminals joins its tracks in different channels. The bias's R1 and R2 are one row of W = 1 um res_high_po segments, R1's five spread among R2's 161 at mirrored places, with two dummy segments at each end. The beta multiplier's mirror interleaves M3, M4 and M5 in one island, and every mirror row has a dummy finger at each end. In the sense stage, the 5 V rows sit below the dvdd rows, and a p-tap guard ring encloses the whole dvdd domain.

layout/ticab_insw.tcl, layout/ticab_ls.tcl and layout/ticab_dvdd_ok.tcl draw each leaf as one row of single-finger devices, NMOS inside a p-tap ring and PMOS inside an n-tap ring in their well, above a routing channel. The level shifter's input inverter works from dvdd, and its PMOS well sits inside a p-tap guard ring on vss, apart from the 5 V latch. The detector's keeper PMOS sit in wells at their own sources. dvdd only drives gates there, so it has no guard ring. The mid-supply divider's resistors are snakes from the kit's res_high_po generator.

layout/ticab_output.tcl draws the output PMOS (8 fingers of 30 by 1 um) and NMOS (4 fingers of 15 by 1 um), each in its own guard ring, the Miller switches, hold devices and power-down devices in two rings beside them, and the two Miller capacitors. The kit's MIM capacitor is at most 30 um a side, so each Miller capacitor is four 29 by 29 um units in parallel, in the schematic as in the layout. Their bottom plates (metal3) sit on out, the low-impedance node, and their top plates carry plate_p and plate_n. layout/ticab_trimdac.tcl draws the trim DAC as a 16 by 16 array of half units (two 2 by 16 um fingers on one drain), with a row of dummies above and below and a dummy finger at each end of every row. Every unit group is placed in pairs mirrored through the array's centre, so each group shares the array's centroid. The segments and binary bits fill the middle eight rows, and the reference fills the outer rows. The 42 steering switches sit in one row below the array.

Every port of a leaf is labelled on metal in the leaf's top cell; the ports of every leaf but the core's are metal2 pins on its lower edge, which the top cell reaches from below, and the nets that benches probe are labelled too. signoff/ticab_core.toml lists the nine leaves and gives each a row of its own from its leaf check under benches/leaf/:

| Leaf | Area | Wiring | Row of signoff/ticab_core.toml | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ticab_input and ticab_summing | 4702 and 5918 um2 | 605 and 803 fF | Core gain from the input pairs into the gate nodes | 60 dB or more | 75.6 dB | 78.4 dB | 72.4 dB |
| ticab_bias | 37951 um2 | 2166 fF | Largest change of an output current over its compliance sweep | 5 % or less | 2.84 % | 3.30 % | 4.11 % |
| ticab_sense | 1800 um2 | 147 fF | Delay from out crossing the threshold to cmp, dvdd 1.62 and 1.98 V | 250 ns or less | 43.0 ns | 92.8 ns | 21.3 ns |
| ticab_ls | 516 um2 | 49 fF | Delay from in to out or out_b, dvdd 1.62 and 1.98 V | 10 ns or less | 3.61 ns | 3.98 ns | 3.26 ns |
| ticab_dvdd_ok | 1472 um2 | 88 fF | Release of hold above the level shifter's write level | 0.1 V or more | 0.205 V | 0.139 V | 0.284 V |
| ticab_insw | 7291 um2 | 213 fF | Series resistance of the input and feedback switches | 4.2 kOhm or less | 2.99 kOhm | 2.87 kOhm | 2.97 kOhm |
| ticab_output | 27565 um2 | 1356 fF | Current into out in power-down, out at 0 V or VDD | 100 nA or less | 0.12 nA | 0.045 nA | 0.54 nA |
| ticab_trimdac | 180695 um2 | 6773 fF | Worst carry error over 10 mismatch samples | 0.25 step or less | 0.154 step | 0.197 step | 0.133 step |

The figures come from signoff/ticab_core.toml in the CI run named under Results, each leaf extracted, worst over both dvdd levels where the row has them. Area is the leaf's bounding box and wiring the capacitance that its extraction adds, both as signoff prints them. With the extracted detector, hold comes back 1.27 to 1.37 us after dvdd is lost at ss_cold (loss_us of the leaf check benches/leaf/dvdd_ok_check.sp in the same run), against 0.66 to 0.79 us for its schematic without wire loads (`signoff sim --schematic`, an earlier run). The design notes give each leaf's layout failures and the figures of its first and final drawing.

### The top cell

layout/ticab_analog.tcl reads each leaf from the GDS that signoff/ticab_core.toml judged and places the leaves in two rows on either side of a routing channel. Above the channel stand, from left to right, the output stage, the summing stage, the input pairs, the bias and the trim DAC, their lower edges on one line. Below it stand the sense stage and the input switches at the left, and the dvdd detector and the ten level shifters at the right, under the trim DAC and next to the control ports. The lower row is mirrored, so that the pins on each leaf's lower edge face the channel; a mirror changes no leaf's matching. The channel holds one metal3 track a net, at a 1.2 um pitch, with vss and vdd on 5 um tracks and dvdd on a 1.5 um track. A pin of the upper row drops a metal2 stub to its track, with a via2 at the crossing. A pin of the lower row rises in metal2 to a via stack just outside its leaf and then in metal4 to its track, so it crosses the upper row's stubs without touching them. The core leaves, whose ports lie inside them, reach the channel along metal4 lanes written in the script. Every route is a straight line written in the script; there is no router. A vss ring inside a vdd ring, each 5 um of metal4, closes the block, and each supply track meets both rings at its ends. The ports of ticab_analog are metal3 pins at the block's edge (inp, inn and out on the left, the control lines, cmp and dvdd on the right) and vdd and vss on their rings.

The block is 1297 by 485 um (0.63 mm2), against 0.27 mm2 for its leaves together: the trim DAC sets the upper row's height, and the leaves beside it are less than half as tall. The lower row holds only leaves at most 63 um tall, so that the block stays under 500 um in height; above that, Magic marks a cell as a chip's top cell in its GDS (areaid.lowTapDensity, which relaxes the latch-up checks of the chip around it). `lef write -hide` gives the LEF view (build/layout/ticab_analog.lef): CLASS BLOCK, each pin on its metal with its direction and use, and obstructions over the rest. Magic writes a pin as the whole labelled track, so each signal pin runs along the channel from the block's edge to its last leaf.

signoff/ticab_analog.toml includes the locked signoff/ticab_analog.limits.toml (kind, kit and corners) and lists ticab_analog alone. It runs DRC and LVS of the top cell against build/netlist/ticab_analog.spice (the leaves' schematics and netlist/ticab_analog.spice without its wire loads), the LEF check, the extraction, and four rows on the whole extracted block: the phase margin and the 1 V step's settling at every corner, with dvdd at both ends of its range, the offset after the DC-step trim search over 8 mismatch samples at tt (drawn_offset), and wire_loads, which compares each net's drawn wiring with its estimate. ticab/wiring.py takes a net's wiring as the top cell's extracted capacitance on it less what the leaves' own extractions put on its ports.

### Which figures carry which wiring

| Figures | Leaves | Wiring between leaves |
|---|---|---|
| Every row of signoff/ticab.toml | Extracted, capacitance only, but the trim DAC from its schematic | Estimated: the cw_ capacitors of netlist/ticab_analog.spice and netlist/ticab_core.spice |
| The rows of signoff/ticab_core.toml | Each extracted alone | The leaf check's own loads |
| drawn_phase_margin, drawn_settling and drawn_offset of signoff/ticab_analog.toml | Every leaf extracted within the top cell | Drawn and extracted |

The estimates are the drawn wiring of each net plus 20 %, rounded up to 10 fF, so the row wire_loads holds every estimate at or above the wiring that it stands for. The nets between leaves carry 10 to 190 fF of drawn wiring, the most on the control lines that run from the level shifters to the input switches and the sense stage at the far left. Wire resistance is not extracted.


## Results

All figures are from one CI run (`.ci/run`, which runs `signoff run` on signoff/ticab.toml, signoff/ticab_analog.toml and signoff/ticab_core.toml) in a clean clone of commit 8b777da, with an empty HOME and the locked limits beside it. It took 3267 s on 8 cores, and all three configurations ended with SIGNOFF PASS. In every bench of signoff/ticab.toml every leaf but the trim DAC is simulated from its extracted layout (capacitance only), with the estimated wire loads between leaves, and the trim DAC from its schematic; signoff's own table calls such a run "on the schematic", since one leaf is not taken from its layout. The rows marked "drawn block" are from signoff/ticab_analog.toml, on the extracted top cell with every leaf and the wiring between leaves drawn. Each figure is the worst at its corner, over every common-mode point, edge, temperature, dvdd level and mismatch sample of its row. doc/datasheet.md holds the same run with its curves and the table of modes, and the Layout section above the rows of each drawn leaf.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Open-loop DC gain, loaded, lowest over 0.5 V to VDD-0.5 V | 80 dB or more | 98.5 dB | 100.9 dB | 93.1 dB |
| Offset after calibration at mid-supply, DC-step search, 30 seeds | 1.0 mV or less | 0.205 mV | 0.285 mV | 0.229 mV |
| Offset after calibration over common mode (stretch) | 2.0 mV or less | 1.79 mV | 1.84 mV | 1.84 mV |
| Unity-gain phase margin into 20 kOhm and 300 pF, lowest over 0.5 V to VDD-0.5 V | 45 deg or more | 55.8 deg | 59.7 deg | 51.0 deg |
| Settling of a 1 V step around mid-supply to 2 mV | 8 us or less | 3.07 us | 4.09 us | 2.24 us |
| PSRR at 1 kHz | 45 dB or more | 64.4 dB | 62.1 dB | 66.9 dB |
| PSRR at 10 kHz (stretch) | 30 dB or more | 44.4 dB | 42.1 dB | 46.9 dB |
| Calibration done after VDD reaches 4.5 V | 250 us or less | 144.5 us | 144.5 us | 145.3 us |
| Whole circuit, offset after power-up and calibration | 1.0 mV or less | 0.227 mV | 0.246 mV | 0.217 mV |
| Whole circuit at tt, 3 mismatch seeds | 1.0 mV or less | 0.062 mV | | |
| Quiescent current after calibration | 300 uA or less | 192 uA | | |
| Bias within 5 % of final after VDD reaches 4.5 V, 1 us and 1 ms ramps | 20 us or less | 1.48 us | 1.72 us | 1.25 us |
| Settling of the Verilog-A model against the transistors | 15 % or less | 10.4 % | 0.23 % | 4.2 % |
| Failed checks of the logic testbench and its reset test | none | 0 | | |
| Worst setup and hold slack of the routed logic, slow and fast corners, 5 % derate | 0 ns or more | 796.3 ns and 0.146 ns | | |
| Routing and DRC violations of the routed logic | none | 0 | | |
| Offset of the found code at -40 to 85 C, 30 seeds | 1.0 mV or less | 0.276 mV | 0.381 mV | 0.386 mV |
| Change of the trim step from -40 to 85 C | 10 % or less | 4.62 % | 5.30 % | 3.39 % |
| Whole circuit, inp 0.5 V from either rail during calibration, 3 seeds | 1.0 mV or less | | 0.231 mV | 0.171 mV |
| Out against inp while dvdd comes up late, slow or stalled, 16 cases | 20 mV or less | | 0.444 mV | 0.300 mV |
| Whole circuit, 3 mismatch seeds at the extreme corners | 1.0 mV or less | | 0.231 mV | 0.171 mV |
| Whole circuit with dvdd 40 us after vdd | 1.0 mV or less | 0.227 mV | | |
| Whole circuit after a 20 us dip of VDD below 4.1 V, 2 seeds | 1.0 mV or less | 0.062 mV | | |
| Trim code while the dip holds reset, against 32 | none | 0 | | |
| Clocked code against a slow stepped search, one draw, 10 seeds | 1 or less | | 1 | 1 |
| Quiescent current over 30 mismatch seeds | 300 uA or less | 202 uA | | |
| PSRR at 1 kHz, 3 mismatch seeds | 45 dB or more | 64.2 dB | 61.8 dB | 66.7 dB |
| Shift of the output's mean under a 0.2 V ripple on VDD | 0.4 mV or less | 0.011 mV | 0.013 mV | 0.009 mV |
| Current from VDD in power-down | 1 uA or less | 10.9 nA | 1.1 nA | 69 nA |
| Current into out in power-down, out at 0 V or VDD | 100 nA or less | 0.13 nA | 0.05 nA | 1.0 nA |
| Internal nodes beyond a rail in power-down, 5 V/us edges on out | 100 mV or less | 46.5 mV | 43.1 mV | 46.9 mV |
| Internal nodes beyond a rail from 2 us after entry into power-down | 100 mV or less | 10.4 mV | 15.1 mV | 17.2 mV |
| Time from pd falling to cal_done with the output valid, 2 seeds | 250 us or less | 145.5 us | 145.5 us | 145.5 us |
| Offset after the calibration that follows a power-down, 2 seeds | 1.0 mV or less | 0.062 mV | 0.231 mV | 0.171 mV |
| Offset after a recalibration requested on cal_req, 3 seeds | 1.0 mV or less | 0.062 mV | | |
| Drawn block: unity-gain phase margin, lowest over 0.5 V to VDD-0.5 V, dvdd 1.62 and 1.98 V | 45 deg or more | 54.5 deg | 58.6 deg | 49.4 deg |
| Drawn block: settling of a 1 V step around mid-supply to 2 mV, dvdd 1.62 and 1.98 V | 8 us or less | 3.10 us | 4.09 us | 2.25 us |
| Drawn block: offset after the DC-step trim search, 8 seeds | 1.0 mV or less | 0.184 mV | | |
| Drawn block: largest ratio of a net's drawn wiring to its estimated load | 1 or less | 0.83 | | |

The first thirteen rows and the three rows of the logic are the specification's. Beside them, the project adds its own: the offset of the found code over temperature and the trim step's change over temperature (findings F1 and P1 in doc/design_review.rst), calibration with the input near a rail (F4), out against inp before dvdd is good (F2, P3 and P4), the whole circuit with mismatch at the extreme corners, with dvdd late and through a supply dip, the clocked code against a slow stepped search (T1 and T3), the quiescent current over mismatch (T4), supply rejection over mismatch, the shift under supply ripple, the rows of the modes: current, leakage and internal nodes in power-down, and the time and offset after a power-down or a requested recalibration (P5), the rows of the drawn block, and one row for each drawn leaf (Layout, above). Eight planted faults are caught: in the leaves' configuration a miswired input finger and a level shifter's hold pull-down wired to the wrong side of its latch (both by LVS) and the top cascode diode sized as a cascode finger (core gain); in the buffer's a Miller capacitor of the wrong size (phase margin), a decision registered one cycle early in ticab_cal (logic testbench), the DAC fed from the beta multiplier's mirror again (trim step over temperature), the level shifters' hold inputs tied to vss (late dvdd) and the bias start-up left enabled in power-down (current in power-down).

The stretch row of offset over common mode is met at every corner in this run (1.79, 1.84 and 1.84 mV), but not with margin. Each change of the extracted leaves changes the mismatch that each seed draws, and the row's worst of 30 samples moves with the draw: 2.35, 2.29 and 1.62 mV in the CI run of commit 9d6a7c1, 2.45, 2.63 and 2.16 mV in that of commit a197732, and 2.08 mV at tt and 2.01 mV at ss_cold on another draw of this circuit (`signoff sim signoff/ticab.toml trim --corner tt,ss_cold --seed 2`, 2 of 60 samples above 2 mV). The larger NMOS pair took it from 4.53 to 2.21 mV on the earlier mismatch draws. Two further changes tried on the schematic did not close it. A code for each pair is the next step. The kit's g5v0d10v5 mismatch draws oxide thickness, voff and nfactor only, with no mobility, vth0 or width and length term, so the DAC's carry errors and the current spreads above may be optimistic. The model's settling moved from 0.41 % to 10.4 % of the transistors' at tt once the output stage and the bias were drawn, within the row's 15 % (doc/design_notes.md). Calibration yield on the model over 500 seeds a corner is recorded in doc/yield.md: every one of the 1500 seeds calibrates to 0.27 mV or less, on the circuit before the power-down devices. The routed logic draws 1.79 uA from dvdd in power-down at ff, 100 C and 1.95 V (flow bench), which no row holds. Every open item is in signoff/pending, which CI prints. The crossings of the ranges outside the three corners in doc/crossings.md were run before the changes of findings F1 to F5, the modes and the layout, and have not been run again, except the phase margin, which doc/crossings.md gives for tt, ss and ff at -40 and 85 C and 4.5 and 5.5 V at commit 8b777da.

## Getting started

You need the tools of this machine kind on PATH: `signoff` (the project's sign-off command, which runs the DRC, LVS, extraction and LEF check of the drawn cells and every bench), ngspice 45 with XSPICE, d_cosim and OSDI, OpenVAF, Icarus Verilog, xschem, Magic, KLayout, Netgen, OpenROAD and Yosys with OpenROAD-flow-scripts under FLOW_HOME, GNU make and Python 3.11 with numpy, scipy, matplotlib and pytest. The sky130A kit must lie under PDK_ROOT.

```
make typ       # whole circuit at tt: power-up, calibration, then the step response
make check     # builds everything, runs the tests and signoff run, then prints signoff/pending
```

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is on the pending list, so the design is not signed off yet.

The measurement code is tested with `python3 -m pytest -q tests`.

Other targets:

| Target | What it does |
|---|---|
| `make cal CORNER=ss SEED=7` | Powers up one mismatch seed at one corner, calibrates and prints the code, the residual offset and the calibration time. CORNER takes tt, ss and ff, or tt, ss_cold and ff_hot. Every leaf is taken from its extracted netlist, so run `make extract` first. |
| `make psrr CORNER=ff` | Supply rejection at one corner: the .ac bench, and the transient with a digital-like ripple on VDD (ticab/ripple.py writes its seeded PWL), which prints the output ripple, the rejection at 1 MHz and the shift of the output's mean |
| `make layout` | Draws every leaf that has a Magic script in layout/ into build/layout, then the top cell ticab_analog with its LEF view |
| `make extract` | The leaves' extracted netlists (capacitance only) in build/extracted, through `signoff extract`, which the benches read |
| `make pex` | `make extract`, then DRC (KLayout and Magic), LVS and extraction of the leaves and of the top cell through signoff, with the top cell's LEF check, and the top cell's extracted netlist |
| `make png` | The layout pictures in doc/, with KLayout |
| `make crossings` | Runs the crossings of the ranges that CI does not (doc/crossings.md) |
| `make model CORNER=tt` | Fits the Verilog-A model (model/ticab.va) to the transistors at one corner and prints each parameter beside the figure that it came from. With `SEED=N` it fits that mismatch draw, calibrates the model through ticab_cal in d_cosim and prints it beside the transistors' run of the same seed. Run `make extract` first. |
| `make yield` | Calibration yield of the model over 500 seeds at each corner, recorded in doc/yield.md. It runs outside CI. |
| `make datasheet` | Writes doc/datasheet.md and its curves from a whole signoff run (`RUN=`, default build/signoff/ticab) and the core's run beside it |
| `make logic-bench` | Runs the self-checking testbench of ticab_cal in Icarus and prints its failure count |
| `make flow` | Takes ticab_cal through the stock OpenROAD flow on sky130hd at the slow and fast corners into build/flow, and prints the worst setup and hold slack and the routing and DRC violations |
| `make netlists`, `make logic` | Netlists the leaf schematics and compiles the logic into build/ |

### Rerunning a sample of CI
Sample N of a mismatch row uses seed N, in the plain decks and in the command benches alike, and both run under the kit's start-up settings. Two ways rerun it:

```
signoff sim signoff/ticab.toml system --corner ss_cold --samples 3   # samples 1 to 3, as in CI
make extract && make cal CORNER=ss SEED=3                                # sample 3 alone, in build/cal
```

`make cal` builds the system bench with the locked corner's header, the extracted leaves and the same seed, so its code and offset for seed N are those of sample N of the system bench at that corner. `signoff sim ... --schematic` reruns a sample on the leaves' schematics instead.

## Ports of ticab_analog

| Port | Direction | Level | Meaning |
|---|---|---|---|
| inp | input | 0 to vdd | Buffer input |
| inn | input | 0 to vdd | Inverting input, tied to out for the buffer |
| out | output | 0 to vdd | Output into 20 kOhm to vdd/2 and 300 pF |
| cmp | output | dvdd | High when out is above the sense threshold, low while cal is low, held while strobe is high |
| trim[5:0] | input | dvdd | Trim code, 32 at reset |
| cal | input | dvdd | Opens the feedback switch, puts inn_i at mid-supply, powers the sense |
| search | input | dvdd | Opens the input switch and puts inp_i at mid-supply, for the whole search |
| comp_off | input | dvdd | Opens the Miller capacitors and holds their free plates at the rails |
| strobe | input | dvdd | Latches the sense: cmp follows it while strobe is low, regenerates to a full level and holds while strobe is high |
| pd | input | dvdd | Power-down: bias, amplifier and sense off, out high-impedance, inputs disconnected; cal and search must be low while pd is high |
| vdd, vss | supply | 4.5 to 5.5 V | Analog supply and ground |
| dvdd | supply | 1.62 to 1.98 V | Logic supply and low side of the level shifters |

The pd port is driven by ticab_cal's power_down, never straight from the chip.

## Ports of ticab_cal

The chip's own lines go to the calibration logic ticab_cal, which drives the control ports above.

| Port of ticab_cal | Direction | Meaning |
|---|---|---|
| clk | input | 1 MHz from the chip. It runs the synchronisers of rst_n's release and of pd, and the clock gate |
| rst_n | input | Asynchronous reset, which takes effect at once; its release passes two synchroniser stages |
| pd | input | Power-down request, asynchronous, through two synchroniser stages |
| cal_req | input | Recalibration request on its rising edge, through two stages and an edge detector |
| trim_load | input | Load request on its rising edge, through two stages and an edge detector |
| trim_in[5:0] | input | Code to load; hold it from the rise of trim_load for at least 3 clock edges |
| cmp | input | From ticab_sense |
| trim[5:0] | output | The code, readable at every moment: 32 in reset, the trial codes during a search, then the result |
| cal, comp_off, search, strobe | output | To the level shifters of ticab_analog; cal is the OR of its register and comp_off |
| power_down | output | To ticab_analog's pd |
| cal_done | output | High once a code is in place, after a search or a load |

pd, cal_req and trim_load must stay high for at least 2 clock cycles and low for at least 2 cycles between pulses. rst_n must stay low until vdd has risen through 4.2 V and dvdd is above 1.5 V, and must fall again when vdd drops below 4.1 V or dvdd below 1.45 V. The testbenches model the chip's supervisor that way. The gated clock of ticab_cal uses the kit's clock-gating cell sky130_fd_sc_hd__dlclkp_1, so `make logic` and the logic testbench read the kit's Verilog model of it from PDK_ROOT.

## Calibration sequence

| Phase | Cycles of clk | cal | comp_off | search | strobe | What happens |
|---|---|---|---|---|---|---|
| Reset | while rst_n is low | 0 | 0 | 0 | 0 | Normal buffer, trim = 32, gated clock stopped |
| Synchronise | 2 | 0 | 0 | 0 | 0 | The release of rst_n or pd passes two stages |
| Wait | 32 | 0 | 0 | 0 | 0 | Bias starts and the buffer settles, trim = 32 |
| Reconnect, each bit | 1 | 1 | 0 | 1 | 0 for the first bit, else 1 | Miller capacitors back in, loop still open, trial code applied |
| Track, each bit | 8 | 0 | 0 | 1 | 0 | Loop closed through inn with inp_i at mid-supply, so out and both gate nodes return to balance at vdd/2, from a rail too at ss_cold, whatever the input does |
| Open, each bit | 1 | 1 | 0 | 1 | 0 | Both inputs at mid-supply, loop open, capacitors still in |
| Decide, each bit | 6 | 1 | 1 | 1 | 0, then 1 in the last cycle | No Miller capacitor; the sense latch regenerates over the last cycle and cmp is registered at the edge that ends the bit |
| Settle | 16 | 1, then 0 | 0 | 1, then 0 | 1, then 0 | One reconnect cycle, then the final code with the input connected |
| Done | | 0 | 0 | 0 | 0 | cal_done high |

cal_done rises 146 clock edges after rst_n is released, and as many after pd falls. strobe is high from the edge that starts the last decide cycle of a bit to the edge after the one that ends the bit. Over that cycle the latch in ticab_sense regenerates whatever level the sense has reached, and it holds cmp through the sampling edge, so the register never sees a level between the logic thresholds. A bit is kept when cmp is high, so the result is the largest code whose effective offset is positive. The half-step unit of the DAC is on only while cal is high, so the residual in normal mode lies within half a step. Because inp_i stays on the divider for the whole search, the code does not depend on the level of inp, and the row function_input_ends calibrates with inp 0.5 V from either rail.

## Power-up before dvdd

Until dvdd can write the level shifters, ticab_dvdd_ok holds every one of them in its normal-buffer state: cal, comp_off and search low, and the trim at 32. Each level shifter has two hold inputs, hold_low and hold_high, which pull one side of its latch down. The detector's hold line goes to the input that gives the line's reset value, and the other input is tied to vss, so a further line is added the same way. The detector compares a copy of a level shifter's pull-down, driven by dvdd, with two copies of its latch pull-up, so it releases only once dvdd drives the pull-down harder than a write needs. Once released, the copies of the pull-up are switched off and a keeper of a few tens of nA is left, which asserts hold again when dvdd is lost, within 1 us in the schematic and within 1.4 us in the drawn detector at ss_cold. ticab_cal is still in reset when the detector releases, so no line changes then.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dvdd at which a level shifter is written | 0.86 V | 1.01 V | 0.71 V |
| dvdd at which the detector releases (rising) | 1.07 V | 1.16 V | 1.00 V |
| dvdd at which it holds again (falling) | 0.56 V | 0.67 V | 0.45 V |
| Current from vdd with dvdd present | 9.6 nA | 0.2 nA | 48 nA |
| Current from vdd with dvdd absent | 0.03 nA | 0.01 nA | 1.3 nA |

The figures come from the leaf check benches/leaf/dvdd_ok_check.sp (schematic, dvdd ramped over 1 ms). The row late_dvdd_tracking holds out within 20 mV of inp from 10 us after vdd is up until reset is released, with the level shifters woken in a wrong state and dvdd late, slow or stalled at 1.1 V.

## Power-down

While pd is high, every analog leaf switches itself off. ticab_bias holds the gates of its beta multiplier, its cascodes and its sink mirror at the rails, opens the start-up chain and holds kick low, and drives each bias line to the rail that leaves the diode it feeds in the core without current. ib_ntail is the exception: its diode runs down on its own, so the NMOS tail stays on while the input pairs' gates fall and holds the pair's tail node at vss. ticab_output holds gate_p at vdd and gate_n at vss, so out is high-impedance, and opens the Miller switches with their free plates held at the rails, as comp_off does. ticab_insw opens both series switches and holds inp_i and inn_i at vss through weak clamps, which take about a microsecond, so an edge driven onto out does not reach the input pairs. ticab_sense opens its footer and holds its decision node at vdd, so cmp is low while strobe is low. pd passes its own level shifter, which the dvdd detector holds low until dvdd is good. The mid-supply switches and the divider of ticab_insw still follow cal and search, so the logic must hold both low while pd is high. When pd falls the start-up kicks the beta multiplier and the buffer returns as a plain buffer.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Current from vdd in power-down | 10.9 nA | 1.0 nA | 69 nA |
| Current from dvdd in power-down (level shifters and sense) | 0.14 nA | 0.11 nA | 1.6 nA |
| Current into out held at 0 V or vdd, the worse | 0.13 nA | 0.05 nA | 1.0 nA |
| Furthest internal node beyond a rail, out driven with 5 V/us edges | 47 mV | 43 mV | 47 mV |
| Time from pd falling until out is within 2 mV of inp | 2.09 us | 2.41 us | 2.08 us |

The figures come from the pd bench (benches/pd.sp, every leaf but the trim DAC extracted) in the CI run named under Results, with trim at 32, cal, comp_off and search low, inp at vdd/2 and the benches' load. The node figure covers every internal node of a copy held in power-down from its operating point while out is forced from 0 V to vdd and back. At entry into power-down the switches that turn off kick their neighbours past a rail for less than a microsecond (entry_peak_mv, 0.28 to 0.41 V in the same run). From 2 us after entry every internal node stays within 18 mV of the rails at every corner (entry_node_excess_mv, row pd_entry_nodes).

### The model in power-down

The Verilog-A model (model/ticab.va) has the same pd port. In power-down its bias is off, out is left with the leakage of the off output devices, the Miller capacitors are held off the gate node and the gate node is held at mid-supply, where neither output device is driven. When pd falls a start-up kick charges with the time constant tau_wake, and the bias turns on as the kick passes half-way, after tau_wake times ln 2. The model bench fits the power-down supply current i_pd, tau_wake and out's leakage to each rail (r_off_p and r_off_n) at each corner. tau_wake comes from the time at which the transistors' supply current rises through half of its quiescent value for the last time after pd falls. The bench then wakes the model and the transistors from power-down with the input source 0.5 V above the load's level and prints the time until out is within 2 mV of the source.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Supply current in power-down, transistors and model | 10.85 and 10.85 nA | 1.000 and 1.001 nA | 69.11 and 69.11 nA |
| Bias half on after pd falls, transistors (the model's tau_wake) | 0.79 us (1.14 us) | 0.78 us (1.13 us) | 0.74 us (1.07 us) |
| Wake with the source 0.5 V above the load's level, transistors | 2.14 us | 2.26 us | 1.87 us |
| The same, model | 2.91 us | 3.98 us | 2.46 us |

The figures come from the model bench (every leaf but the trim DAC extracted) in the CI run named under Results, as i_pd, tau_wake, wake_transistor_us, wake_model_us, idd_pd_transistor_ua and idd_pd_model_ua. The model wakes later than the transistors because it slews at its normal rate. On waking, the transistors' out rises faster than the model's normal slew while both gate nodes return from the rails (about 2.5 times faster, with 2 mA drawn from vdd, in an earlier run with only the core extracted, not measured again), and the model's single gate node has no common mode to show this. Use the model's wake time as a bound, not as an estimate.

## Modes

ticab_cal runs the buffer in one of five modes. Every change of mode passes through the logic, whose registers drive every control line of the analog block.

| Mode | Entered by | cal_done | out |
|---|---|---|---|
| Calibration | rst_n released, pd falling or a cal_req edge after cal_done | low | Loop open during each decide, so out swings towards a rail and comes back to vdd/2 in each track |
| Normal | the end of a search or a load | high | Follows inp with the code found or loaded |
| Power-down | pd high | low | High-impedance, held only by the load |
| Load | a trim_load edge with trim_in[5:0] | low for 16 cycles | Follows inp, with the new code from the edge that takes it |
| Reset | rst_n low | low | Follows inp with code 32 |

The datasheet's table of modes gives the currents and times of each mode at every corner, from the CI run that it names.

power_down rises 4 clock edges after pd rises, or 5 if a search is in progress, since the search is first left through one reconnect cycle (cal high, comp_off low). The gated clock stops one edge before power_down rises, with the code held on trim[5:0]. When pd falls the clock runs again, the trim returns to 32 and the logic calibrates as after reset, so cal_done rises 146 edges after pd falls. The logic's five free-running registers and its clock gate stay on the clock in power-down. The current that the logic draws from dvdd in power-down cannot be seen in ngspice, where d_cosim draws nothing from dvdd, so the flow bench takes it from OpenROAD's power report of the routed logic at ff, 100 C and 1.95 V, with pd held and the gated clock stopped (pd_current_ua, with its leakage part as pd_leakage_ua).

A rising edge of cal_req after cal_done starts a new search from code 32 at once, without the wait, and cal_done is low for the 112 cycles of the search and settle. A request while a search runs, while rst_n is low or while pd holds the logic is ignored, and so is a cal_req level that is still high when reset or power-down ends. During a recalibration the loop is open for part of every bit, so out leaves inp by up to the distance to a rail (2.49 V at mid-supply in the modes bench of the CI run named under Results, where cal_done came back 114.5 us after the request) and is not valid until cal_done rises again. Request one where out may move for about 115 us, for example in a blanking period of the panel.

A rising edge of trim_load loads trim_in[5:0] in place of a search. In the done state cal_done falls, the code changes at once with the loop closed, and cal_done rises 16 edges later. During a search the load leaves through one reconnect cycle, during the wait it replaces the search that would follow, and during settle it restarts the settle. A load level that is still high when reset or power-down ends is taken in the wait that follows. If requests arrive at the same edge, pd wins over trim_load, and trim_load over cal_req. trim[5:0] shows the code at every moment, so you can read back the code that a search found and store it, to load it later or in production test.

## Sources

| Folder | Contents |
|---|---|
| cells/ | Leaf xschem schematics |
| layout/ | One Magic Tcl script for each leaf and one for the top cell ticab_analog; layout/common holds the drawing procedures that leaves of one style share (rows.tcl for the bias and the sense stage, strip.tcl for the switches, the level shifter and the detector, mos.tcl for the output stage and the trim DAC) |
| netlist/ | SPICE above the leaves: ticab_core and ticab_analog |
| model/ | Verilog-A model of the buffer and the mismatch table of the yield run (generated by `python3 -m ticab.yield_run sigmas`) |
| rtl/ | ticab_cal |
| tb/ | Self-checking testbench of ticab_cal |
| flow/ | OpenROAD flow configuration, constraints and run script of ticab_cal |
| benches/ | ngspice testbenches, the logic, supervisor and ripple includes, leaf checks and the crossing configuration |
| ticab/ | Python measurement code, the trim search, the calibration agreement bench, the model bench and its fit, the yield run, the logic and flow commands, the ripple generator, the datasheet writer and the one-seed calibration run |
| tests/ | pytest tests of the measurement code; tests/faults holds the planted faults that signoff applies to a copy |
| signoff/ | Configurations of the whole buffer (ticab.toml), of the drawn leaves (ticab_core.toml) and of the drawn top cell (ticab_analog.toml), the copies of the locked limits and the pending list |
| doc/ | Datasheet and its curves (generated by make datasheet), design review table, design notes, crossing and yield results, and the layout pictures with their script |

cells/ticab_trimdac.sch is generated by cells/ticab_trimdac.sh, which types out its unit array and decoding switches, so change the script and not the schematic. benches/include/ticab_ripple.spice is generated by ticab/ripple.py from its fixed seed. The layout pictures (doc/*_layout.png) are made by doc/layout_png.py. The first drafts of ticab_bias, ticab_insw, ticab_sense and ticab_ls were typed out from device tables by scripts that are not kept. Those schematics are now edited directly. The other schematics, the layout scripts and every netlist in netlist/ are hand-written. GDS, Magic output and extracted netlists stay in build/ and are not committed.
