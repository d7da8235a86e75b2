# Calibration yield

The yield run calibrates the Verilog-A model of the buffer (model/ticab.va) through the calibration logic, once for each of 500 fixed mismatch seeds at tt, ss_cold and ff_hot. Each seed is a whole-circuit run as in the system bench: vdd ramps up, the supervisor releases rst_n, ticab_cal runs in Icarus through d_cosim, and the residual offset is read 20 to 30 us after cal_done. A seed passes when that residual is 1.0 mV or less, the specification's limit for the offset after calibration.

You run it with:

```
make pex      # the extracted core, which the fits simulate
make yield    # python3 -m ticab.yield_run: about 5 minutes a corner on 3 cores
```

It runs outside CI. At each corner it first fits the model to the transistors, as `make model` does (core extracted, no mismatch), then draws every seed from numpy's generator seeded with the seed number. Each seed's code, offset and calibration time go to build/yield/CORNER/seeds.csv.

## Mismatch

Each seed draws three things from normal distributions:

| Drawn | Mean | Sigma |
|---|---|---|
| Offset before trim, at the middle of the trim range | offset_mean_mv | offset_sigma_mv |
| Trim step | step_mean_mv | step_sigma_mv |
| Current error of each DAC unit group of n units (bits 0 to 2, segments 0 to 6, the half-step unit) | 0 | unit_sigma divided by the square root of n |

The sigmas come from 30-sample runs of the trim bench on the extracted core with `--at carries=1`, which makes the bench measure both sides of every carry (the runs of CI leave the carries out to save time). model/mismatch.toml holds them with the commit and command of each run (`python3 -m ticab.yield_run sigmas` writes it from the runs' folders). The offset before trim of a sample is (code - 31.5) times its step, since the DC-step search places it within one step of that. The rounding to a step adds step²/12 to the variance, which is taken off. The unit sigma is the RMS of the samples' worst carry error (carry_error_steps) divided by 6.77, the RMS worst carry error in steps that unit errors of sigma 1 give across the 15 carries of ticab_trimdac (4000 fixed draws of the unit groups).

| Corner | Trim run | Commit | Offset before trim, mean (mV) | Offset sigma (mV) | Step (mV) | Step sigma (mV) | Worst carry, RMS (steps) | Unit sigma |
|---|---|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/ticab.toml trim --corner tt --samples 30 --at carries=1` | f69c042 | 0.596 | 2.67 | 0.461 | 0.0102 | 0.088 | 1.30 % |
| ss_cold | `signoff sim signoff/ticab.toml trim --corner ss_cold --samples 30 --at carries=1` | f69c042 | 0.615 | 2.89 | 0.487 | 0.0148 | 0.122 | 1.80 % |
| ff_hot | `signoff sim signoff/ticab.toml trim --corner ff_hot --samples 30 --at carries=1` | f69c042 | 0.567 | 2.46 | 0.449 | 0.0077 | 0.084 | 1.24 % |

These runs have the larger NMOS input pair, the DAC reference of the trim step over temperature, the input switches held on the divider for the whole search, the dvdd detector and the latch in ticab_sense.

## Result

The run below was made at commit ca01666 (`git rev-parse --short HEAD`; its working tree differed only by the new model/mismatch.toml above) with `python3 -m ticab.yield_run yield --workers 4`, which is `make yield` with four simulations at a time instead of three. The figures come from the model, fitted to the transistors with ticab_input and ticab_summing extracted (capacitance only) and the other leaves from their schematics. The model's sense is a latch on strobe, as ticab_sense is, and its gate capacitance is fitted to an open-loop decide. The run took 883 s on 4 cores and ended with exit status 0. Every seed calibrated. That commit comes before the power-down circuits and the modes of ticab_cal, so its calibration ends 144 clock edges after reset; the run was not repeated after them.

| Corner | Seeds | At 1.0 mV or less | Worst residual (mV) |
|---|---|---|---|
| tt | 500 | 500 (100.0 %) | 0.247 |
| ss_cold | 500 | 500 (100.0 %) | 0.270 |
| ff_hot | 500 | 500 (100.0 %) | 0.247 |

Every residual lies within about half a step of zero (0.23, 0.24 and 0.22 mV at tt, ss_cold and ff_hot) plus the carry errors of the drawn unit groups. The largest are at tt seed 250 (code 27, 0.247 mV), ss_cold seed 96 (code 27, 0.270 mV) and ff_hot seed 138 (code 23, 0.247 mV). Seeds by residual:

| Residual | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.0 to 0.1 mV | 230 | 222 | 221 |
| 0.1 to 0.2 mV | 209 | 196 | 223 |
| 0.2 to 0.3 mV | 61 | 82 | 56 |
| 0.3 mV or more | 0 | 0 | 0 |

The offsets drawn before trim span -6.3 to 8.4 mV at tt, -6.8 to 9.1 mV at ss_cold and -5.8 to 7.8 mV at ff_hot, inside the trim range (14.5, 15.3 and 14.2 mV), and the codes found lie between 16 and 50. Calibration ended 142.5 us after vdd reached 4.5 V at tt and ss_cold and 143.3 us at ff_hot, the same for every seed.

The run before it, at commit 1e4c894 with the smaller NMOS pair and the sigmas of that circuit, also calibrated every seed (worst 0.239, 0.200 and 0.297 mV).

### Seeds near a decision threshold

In an earlier run (commit 8ec0dad, before the latch) 14 seeds ended with one trim line at half of dvdd: tt seeds 197 and 383, ss_cold seeds 62, 73, 101, 114, 143, 147, 157 and 357, and ff_hot seeds 87, 278, 297 and 423. In each of them one trial code left an effective offset within 2.8 uV of zero, the open-loop output moved too little in the decide phase, and cmp stayed between the thresholds of the logic's input bridge. The model's latch now regenerates that level to a full one over the last decide cycle. In the run at commit 1e4c894 those seeds ended at codes 33 and 33 at tt (0.219 and 0.231 mV), 22, 21, 23, 23, 21, 17, 32 and 27 at ss_cold (0.166 to 0.200 mV), and 33, 36, 37 and 35 at ff_hot (0.281 to 0.294 mV).

## What the run leaves out

The model holds one offset for the whole common-mode range and calibrates at mid-supply, so the run says nothing about the offset over common mode. It has no noise, so a decision near its threshold goes the way that the latch's state, down to the simulator's rounding, points. The DAC's carries in the trim bench also hold a systematic part, which the run treats as random. The draws are independent normal variables, so the tails beyond what 30 trim samples show are an extrapolation. The kit's g5v0d10v5 mismatch draws oxide thickness, voff and nfactor only, with no mobility, vth0 or width and length term, so the unit sigma taken from the trim bench's carry errors, and with it the DAC's share of the residual, may be optimistic.
