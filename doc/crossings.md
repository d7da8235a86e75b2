# Crossings of the ranges

The locked corners combine slow process with cold and low supply, and fast process with hot and high supply. The crossings below were run once outside CI with `make crossings` (`signoff run benches/crossings/ticab_crossings.toml`), on the schematic netlists of commit eae9874. Each corner has dvdd at its lowest (1.62 V) except ff_hot_rhigh (1.98 V). The offset row ran 30 mismatch seeds at every crossing. The other rows ran without mismatch.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 4.5 V | 85 C | high |
| ff_cold | ff | 4.5 V | -40 C | low |
| ff_hot_low | ff | 4.5 V | 85 C | low |
| ss_cold_rlow | ss | 4.5 V | -40 C | low |
| ff_hot_rhigh | ff | 5.5 V | 85 C | high |

Every row met its limit at every crossing, and the run ended with SIGNOFF PASS for this configuration. The table gives the worst figure at each crossing.

| Row | Unit | ss_hot | ff_cold | ff_hot_low | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|
| gain | dB | 95.2 | 97.2 | 91.8 | 93.1 | 94.4 |
| phase_margin | deg | 59.7 | 48.8 | 51.3 | 51.6 | 57.7 |
| settling | us | 2.69 | 2.70 | 2.06 | 2.74 | 3.07 |
| psrr_1k | dB | 63.1 | 67.4 | 67.4 | 67.6 | 63.4 |
| offset_cal | mV | 0.529 | 0.390 | 0.479 | 0.519 | 0.411 |
| function | mV | 0.314 | 0.142 | 0.235 | 0.245 | 0.214 |
| cal_time | us | 142.5 | 142.5 | 142.5 | 142.5 | 143.3 |
| bias_startup | us | 1.31 | 0.86 | 1.04 | 1.12 | 1.07 |

The lowest phase margin is at ff_cold, where the input pairs' gm is highest. The largest residual offset after trim is at ss_hot, where the trim step is largest. The leaf checks of ticab_ls, ticab_sense, ticab_insw and ticab_bias were also run at ss_hot and ff_cold with nominal resistors and capacitors, before ticab_bias lost its two replica outputs, and met their targets there.
