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
