# TICAB

TICAB is a 5 V rail-to-rail class-AB buffer with start-up offset calibration, built on SKY130 g5v0d10v5 devices. It drives the VCOM and reference outputs of a display power-management chip. At power-up its SystemVerilog controller opens the loop, puts both amplifier inputs at mid-supply, removes the Miller capacitors and uses the amplifier open-loop as a comparator. A six-bit successive-approximation search then sets a current trim at the summing nodes, so that the offset left after trim is 1 mV or less.

The amplifier has complementary input pairs, a folded-cascode summing stage and a Miller-compensated class-AB output. The floating current source and the class-AB control of the summing stage are both cascoded, so every device in them works at a moderate drain voltage. The summing nodes therefore keep their output resistance over the whole common-mode range. The technique follows "A High Voltage CMOS Rail-to-Rail Input/Output Operational Amplifier with Gain Enhancement" (sections II.2 and II.3).

## Block diagram

```
            dvdd (1.8 V domain)                        vdd (5 V domain)
 clk ──►┌───────────┐ trim[5:0], cal, comp_off ┌──────────┐  ┌───────────────┐
 rst_n ►│ ticab_cal ├─────────────────────────►│ ticab_ls │─►│ ticab_trimdac │──┐ trim current
        │ (SAR)     │                          │ (x8)     │  └───────────────┘  │
cal_done◄┤          │◄── cmp ──┐               └────┬─────┘  ┌────────────┐     ▼
        └───────────┘          │           cal, cal_b│        │ ticab_bias ├─► biases to every block
                         ┌─────┴───────┐            │        └────────────┘
 inp ───────────────────►│ ticab_insw  ├─ inp_i ─►┌─────────────┐  ┌───────────────┐  ┌──────────────┐
 inn ───────────────────►│ (series and ├─ inn_i ─►│ ticab_input ├─►│ ticab_summing ├─►│ ticab_output ├─► out
                         │ vdd/2 TGs)  │          │ (N+P pairs) │  │ (cascoded FCS │  │ (class AB,   │
                         └─────────────┘          └─────────────┘  │  and AB ctrl) │  │ switched Cc) │
                         ┌─────────────┐◄─────────── out ──────────└───────────────┘  └──────────────┘
               cmp ◄─────│ ticab_sense │  (powered while cal is high)
                         └─────────────┘
```

ticab_input and ticab_summing form ticab_core, the part of the amplifier that is drawn. ticab_analog holds every analog leaf with the estimated wire loads between blocks, and netlist/ticab_core.spice keeps estimated loads for the wiring between the two drawn leaves. Every bench of signoff/ticab.toml simulates the two drawn leaves from their extracted layout (capacitance only) and the other leaves from their schematics.

## The drawn core

layout/ticab_input.tcl and layout/ticab_summing.tcl each draw one leaf in Magic from the kit's g5v0d10v5 devices. The NMOS and the PMOS input pairs are each a common-centroid, interdigitated array with a dummy finger at each end of every row, inside a guard ring. The summing stage's matched current sources, mirrors, cascodes and class-AB replicas are interdigitated in matched pairs with end dummies, each replica stack beside the devices that it copies. Every port is labelled on metal in the top cell. signoff/ticab_core.toml runs KLayout's DRC deck, Magic's full rules and LVS on both leaves, extracts them and measures the core's gain into the gate nodes. Pictures: doc/ticab_input_layout.png and doc/ticab_summing_layout.png. The logic runs in the whole-circuit testbench through ngspice's d_cosim with Icarus.

## Results

All figures are from one CI run (`.ci/run`, which runs `signoff run` on signoff/ticab.toml and signoff/ticab_core.toml) in a clean clone of commit 60e5ed1, with an empty HOME. It took 1064 s on 8 cores, and both configurations ended with SIGNOFF PASS. In every bench ticab_input and ticab_summing are simulated from their extracted layout (capacitance only) and the other leaves from their schematics. signoff's own table calls such a run "on the schematic", since not every leaf is drawn. Each figure is the worst at its corner, over every common-mode point, edge and mismatch sample of its row. doc/datasheet.md holds the same run with its curves.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Open-loop DC gain, loaded, lowest over 0.5 V to VDD-0.5 V | 80 dB or more | 98.4 dB | 96.3 dB | 92.8 dB |
| Offset after calibration at mid-supply, DC-step search, 30 seeds | 1.0 mV or less | 0.217 mV | 0.179 mV | 0.276 mV |
| Offset after calibration over common mode (stretch) | 2.0 mV or less | 4.11 mV | 4.53 mV | 4.03 mV |
| Unity-gain phase margin into 20 kOhm and 300 pF | 45 deg or more | 55.0 deg | 53.6 deg | 50.8 deg |
| Settling of a 1 V step to 2 mV | 8 us or less | 2.77 us | 4.71 us | 2.03 us |
| PSRR at 1 kHz | 45 dB or more | 65.4 dB | 63.1 dB | 67.7 dB |
| PSRR at 10 kHz (stretch) | 30 dB or more | 45.4 dB | 43.1 dB | 47.7 dB |
| Calibration done after VDD reaches 4.5 V | 250 us or less | 142.5 us | 142.5 us | 143.3 us |
| Whole circuit, offset after power-up and calibration | 1.0 mV or less | 0.228 mV | 0.193 mV | 0.270 mV |
| Whole circuit at tt, 3 mismatch seeds | 1.0 mV or less | 0.148 mV | | |
| Quiescent current after calibration | 300 uA or less | 188 uA | | |
| Bias within 5 % of final after VDD reaches 4.5 V, 1 us and 1 ms ramps | 20 us or less | 1.14 us | 1.25 us | 1.11 us |
| Settling of the Verilog-A model against the extracted transistors | 15 % or less | 0.25 % | 10.0 % | 4.1 % |
| Failed checks of the logic testbench and its reset test | none | 0 | | |
| Worst setup and hold slack of the routed logic, slow and fast corners, 5 % derate | 0 ns or more | 797.2 ns and 0.170 ns | | |
| Routing and DRC violations of the routed logic | none | 0 | | |
| Whole circuit, 3 mismatch seeds at the extreme corners | 1.0 mV or less | | 0.256 mV | 0.097 mV |
| Whole circuit with dvdd 40 us after vdd | 1.0 mV or less | 0.228 mV | | |
| Whole circuit after a 20 us dip of VDD below 4.1 V, 2 seeds | 1.0 mV or less | 0.148 mV | | |
| Trim code while the dip holds reset, against 32 | none | 0 | | |
| Clocked code against a slow stepped search, one draw, 10 seeds | 1 or less | | 1 | 1 |
| Quiescent current over 30 mismatch seeds | 300 uA or less | 205 uA | | |
| Shift of the output's mean under a 0.2 V ripple on VDD | 0.4 mV or less | 0.006 mV | 0.006 mV | 0.005 mV |
| Core gain into the gate nodes, extracted core alone (signoff/ticab_core.toml) | 60 dB or more | 75.2 dB | 78.0 dB | 72.1 dB |

The first thirteen rows and the three rows of the logic are the specification's. Beside them, the project adds its own: the whole circuit with mismatch at the extreme corners, with dvdd late and through a supply dip, the clocked code against a slow stepped search (review cases T1 and T3 in doc/design_review.rst), the quiescent current over mismatch (T4), the shift under supply ripple and the core gain. Four planted faults are caught: a miswired input finger (LVS) and the top cascode diode sized as a cascode finger (core gain) in the core's configuration, and a Miller capacitor of the wrong size (phase margin) and a decision registered one cycle early in ticab_cal (logic testbench) in the buffer's. The stretch row of offset over common mode misses, as the plan predicted: a code found at mid-supply leaves the offset of whichever input pair turns off near a rail. Calibration yield on the model over 500 seeds a corner is recorded in doc/yield.md, and 14 of its 1500 seeds end with an undecided trim bit (finding Y1). Every open item is in signoff/pending, which CI prints. The crossings of the ranges outside the three corners are recorded in doc/crossings.md.

## Getting started

You need the tools of this machine kind on PATH: `signoff` (the project's sign-off command, which runs the DRC, LVS and extraction of the drawn core and every bench), ngspice 45 with XSPICE, d_cosim and OSDI, OpenVAF, Icarus Verilog, xschem, Magic, KLayout, Netgen, OpenROAD and Yosys with OpenROAD-flow-scripts under FLOW_HOME, GNU make and Python 3.11 with numpy, scipy, matplotlib and pytest. The sky130A kit must lie under PDK_ROOT.

```
make typ       # whole circuit at tt: power-up, calibration, then the step response
make check     # builds everything, runs the tests and signoff run, then prints signoff/pending
```

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is on the pending list, so the design is not signed off yet.

The measurement code is tested with `python3 -m pytest -q tests`.

Other targets:

| Target | What it does |
|---|---|
| `make cal CORNER=ss SEED=7` | Powers up one mismatch seed at one corner, calibrates and prints the code, the residual offset and the calibration time. CORNER takes tt, ss and ff, or tt, ss_cold and ff_hot. The core is taken from its extracted netlists, so run `make pex` first. |
| `make psrr CORNER=ff` | Supply rejection at one corner: the .ac bench, and the transient with a digital-like ripple on VDD (ticab/ripple.py writes its seeded PWL), which prints the output ripple, the rejection at 1 MHz and the shift of the output's mean |
| `make layout` | Draws ticab_input and ticab_summing with their Magic scripts into build/layout |
| `make pex` | DRC (KLayout and Magic), LVS and capacitance extraction of the drawn leaves through signoff, then their extracted netlists in build/extracted |
| `make png` | The layout pictures in doc/, with KLayout |
| `make crossings` | Runs the crossings of the ranges that CI does not (doc/crossings.md) |
| `make model CORNER=tt` | Fits the Verilog-A model (model/ticab.va) to the transistors at one corner and prints each parameter beside the figure that it came from. With `SEED=N` it fits that mismatch draw, calibrates the model through ticab_cal in d_cosim and prints it beside the transistors' run of the same seed. Run `make pex` first. |
| `make yield` | Calibration yield of the model over 500 seeds at each corner, recorded in doc/yield.md. It runs outside CI. |
| `make datasheet` | Writes doc/datasheet.md and its curves from a whole signoff run (`RUN=`, default build/signoff/ticab) and the core's run beside it |
| `make logic-bench` | Runs the self-checking testbench of ticab_cal in Icarus and prints its failure count |
| `make flow` | Takes ticab_cal through the stock OpenROAD flow on sky130hd at the slow and fast corners into build/flow, and prints the worst setup and hold slack and the routing and DRC violations |
| `make netlists`, `make logic` | Netlists the leaf schematics and compiles the logic into build/ |

### Rerunning a sample of CI
Sample N of a mismatch row uses seed N, in the plain decks and in the command benches alike, and both run under the kit's start-up settings. Two ways rerun it:

```
signoff sim signoff/ticab.toml system --corner ss_cold --samples 3   # samples 1 to 3, as in CI
make pex && make cal CORNER=ss SEED=3                                 # sample 3 alone, in build/cal
```

`make cal` builds the system bench with the locked corner's header, the extracted core and the same seed, so its code and offset for seed N are those of sample N of the system bench at that corner. `signoff sim ... --schematic` reruns a sample on the schematic of the core instead.

## Ports of ticab_analog

| Port | Direction | Level | Meaning |
|---|---|---|---|
| inp | input | 0 to vdd | Buffer input |
| inn | input | 0 to vdd | Inverting input, tied to out for the buffer |
| out | output | 0 to vdd | Output into 20 kOhm to vdd/2 and 300 pF |
| cmp | output | dvdd | High when out is above the sense threshold, low while cal is low |
| trim[5:0] | input | dvdd | Trim code, 32 at reset |
| cal | input | dvdd | Opens both series input switches, puts the inputs at mid-supply, powers the sense |
| comp_off | input | dvdd | Opens the Miller capacitors and holds their free plates at the rails |
| vdd, vss | supply | 4.5 to 5.5 V | Analog supply and ground |
| dvdd | supply | 1.62 to 1.98 V | Logic supply and low side of the level shifters |

ticab_cal adds clk (1 MHz from the chip), rst_n and cal_done. rst_n must stay low until vdd has risen through 4.2 V and dvdd is above 1.5 V, and must fall again when vdd drops below 4.1 V. The testbenches model the chip's supervisor that way.

## Calibration sequence

| Phase | Cycles of clk | cal | comp_off | What happens |
|---|---|---|---|---|
| Reset | while rst_n is low | 0 | 0 | Normal buffer, trim = 32 |
| Wait | 32 | 0 | 0 | Bias starts and the buffer settles |
| Reconnect, each bit | 1 | 1 | 0 | Miller capacitors back in, loop still open, trial code applied |
| Track, each bit | 8 | 0 | 0 | Loop closed, so out and both gate nodes return to balance, from a rail too at ss_cold |
| Open, each bit | 1 | 1 | 0 | Inputs at mid-supply, loop open, capacitors still in |
| Decide, each bit | 6 | 1 | 1 | No Miller capacitor; cmp is registered at the edge that ends the bit |
| Settle | 16 | 1, then 0 | 0 | One reconnect cycle, then the final code |
| Done | | 0 | 0 | cal_done high |

cal_done rises 144 clock edges after rst_n is released. A bit is kept when cmp is high, so the result is the largest code whose effective offset is positive. The half-step unit of the DAC is on only while cal is high, so the residual in normal mode lies within half a step.

## Sources

| Folder | Contents |
|---|---|
| cells/ | Leaf xschem schematics |
| layout/ | One Magic Tcl script for each drawn leaf (ticab_input, ticab_summing) |
| netlist/ | SPICE above the leaves: ticab_core and ticab_analog |
| model/ | Verilog-A model of the buffer and the mismatch table of the yield run (generated by `python3 -m ticab.yield_run sigmas`) |
| rtl/ | ticab_cal |
| tb/ | Self-checking testbench of ticab_cal |
| flow/ | OpenROAD flow configuration, constraints and run script of ticab_cal |
| benches/ | ngspice testbenches, the logic, supervisor and ripple includes, leaf checks and the crossing configuration |
| ticab/ | Python measurement code, the trim search, the calibration agreement bench, the model bench and its fit, the yield run, the logic and flow commands, the ripple generator, the datasheet writer and the one-seed calibration run |
| tests/ | pytest tests of the measurement code; tests/faults holds the planted faults that signoff applies to a copy |
| signoff/ | Configurations of the whole buffer (ticab.toml) and of the drawn core (ticab_core.toml), the copies of the locked limits and the pending list |
| doc/ | Datasheet and its curves (generated by make datasheet), design review table, design notes, crossing and yield results, and the layout pictures with their script |

cells/ticab_trimdac.sch is generated by cells/ticab_trimdac.sh, which types out its unit array and decoding switches, so change the script and not the schematic. benches/include/ticab_ripple.spice is generated by ticab/ripple.py from its fixed seed. doc/ticab_input_layout.png and doc/ticab_summing_layout.png are made by doc/layout_png.py. The first drafts of ticab_bias, ticab_insw, ticab_sense and ticab_ls were typed out from device tables by scripts that are not kept. Those schematics are now edited directly. The other schematics, the layout scripts and every netlist in netlist/ are hand-written. GDS, Magic output and extracted netlists stay in build/ and are not committed.
