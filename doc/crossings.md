# Crossings of the ranges

The locked corners combine slow process with cold and low supply, and fast process with hot and high supply. The crossings below were run once outside CI with `make crossings` (`signoff run benches/crossings/ticab_crossings.toml`), at commit ce9be6a, with ticab_input and ticab_summing simulated from their extracted layout (capacitance only) and the other leaves from their schematics. Each corner has dvdd at its lowest (1.62 V) except ff_hot_rhigh (1.98 V). The offset row ran 30 mismatch seeds at every crossing. The other rows ran without mismatch.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 4.5 V | 85 C | high |
| ff_cold | ff | 4.5 V | -40 C | low |
| ff_hot_low | ff | 4.5 V | 85 C | low |
| ss_cold_rlow | ss | 4.5 V | -40 C | low |
| ff_hot_rhigh | ff | 5.5 V | 85 C | high |

Every row met its limit at every crossing, and the run ended with SIGNOFF PASS for this configuration. Its spec check took 1464 s, sharing the 8 cores with other work. The table gives the worst figure at each crossing.

| Row | Unit | ss_hot | ff_cold | ff_hot_low | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|
| gain | dB | 95.2 | 97.6 | 92.6 | 95.1 | 94.8 |
| phase_margin | deg | 57.8 | 47.6 | 51.1 | 47.4 | 58.0 |
| settling | us | 3.16 | 2.71 | 2.07 | 3.34 | 3.11 |
| psrr_1k | dB | 63.0 | 67.3 | 67.4 | 67.4 | 63.4 |
| offset_cal | mV | 0.261 | 0.199 | 0.281 | 0.170 | 0.262 |
| function | mV | 0.274 | 0.185 | 0.275 | 0.205 | 0.253 |
| cal_time | us | 142.5 | 142.5 | 142.5 | 142.5 | 143.3 |
| bias_startup | us | 1.41 | 0.96 | 1.13 | 1.20 | 1.18 |

The lowest phase margins are at ss_cold_rlow and ff_cold, the two cold crossings with low resistors and capacitors. With the core extracted they are 47.4 and 47.6 degrees, against 51.6 and 48.8 on the schematic of commit eae9874. The largest residual offset after trim is at ff_hot_low, where the trim step is largest. The leaf checks of ticab_ls, ticab_sense, ticab_insw and ticab_bias were also run at ss_hot and ff_cold with nominal resistors and capacitors, before ticab_bias lost its two replica outputs, and met their targets there.

## Phase margin over the input range

The loop bench was also run at every combination of typical, slow and fast transistors, -40 and 85 C and 4.5 and 5.5 V, with `signoff sim signoff/ticab.toml loop --corner tt,ss_cold,ff_hot --at vdd=4.5,5.5 --at temp=-40,85` at commit 8b777da. Every leaf but the trim DAC was simulated from its extracted layout, with the estimated wire loads between leaves. Resistors and capacitors are nominal with tt, high with ss and low with ff, and dvdd is the corner's (1.8, 1.62 and 1.98 V). Each figure is the lowest phase margin over the bench's 35 input levels from 0.5 V to VDD - 0.5 V, with the level at which it occurs.

| Transistors | 4.5 V, -40 C | 5.5 V, -40 C | 4.5 V, 85 C | 5.5 V, 85 C |
|---|---|---|---|---|
| tt | 56.2 deg at 2.17 V | 55.5 deg at 2.50 V | 55.7 deg at 2.17 V | 55.1 deg at 2.25 V |
| ss | 59.7 deg at 2.00 V | 59.0 deg at 2.50 V | 59.3 deg at 2.17 V | 58.7 deg at 2.25 V |
| ff | 52.2 deg at 2.17 V | 51.5 deg at 2.25 V | 51.5 deg at 3.00 V | 51.0 deg at 2.50 V |

Before the class-AB reference was changed (doc/design_notes.md, "Phase margin while the output sinks load current at ss_cold"), the cold combinations at 4.5 V dipped to 45.5 to 46.0 degrees between 1.2 and 1.4 V (the loop decks that `signoff sim --schematic` wrote for ss_cold, with the header changed to each combination, input levels 0.1 V apart).
