# Calibration yield

The yield run calibrates the Verilog-A model of the buffer (model/ticab.va) through the calibration logic, once for each of 500 fixed mismatch seeds at tt, ss_cold and ff_hot. Each seed is a whole-circuit run as in the system bench: vdd ramps up, the supervisor releases rst_n, ticab_cal runs in Icarus through d_cosim, and the residual offset is read 20 to 30 us after cal_done. A seed passes when that residual is 1.0 mV or less, the specification's limit for the offset after calibration.

You run it with:

```
make pex      # the extracted core, which the fits simulate
make yield    # python3 -m ticab.yield_run: about 6 minutes a corner on 3 cores
```

It runs outside CI. At each corner it first fits the model to the transistors, as `make model` does (core extracted, no mismatch), then draws every seed from numpy's generator seeded with the seed number. Each seed's code, offset and calibration time go to build/yield/CORNER/seeds.csv.

## Mismatch

Each seed draws three things from normal distributions:

| Drawn | Mean | Sigma |
|---|---|---|
| Offset before trim, at the middle of the trim range | offset_mean_mv | offset_sigma_mv |
| Trim step | step_mean_mv | step_sigma_mv |
| Current error of each DAC unit group of n units (bits 0 to 2, segments 0 to 6, the half-step unit) | 0 | unit_sigma divided by the square root of n |

The sigmas come from 30-sample runs of the trim bench on the extracted core, and model/mismatch.toml holds them with the commit and command of each run (`python3 -m ticab.yield_run sigmas` writes it from the runs' folders). The offset before trim of a sample is (code - 31.5) times its step, since the DC-step search places it within one step of that. The rounding to a step adds step²/12 to the variance, which is taken off. The unit sigma is the RMS of the samples' worst carry error (carry_error_steps) divided by 6.77, the RMS worst carry error in steps that unit errors of sigma 1 give across the 15 carries of ticab_trimdac (4000 fixed draws of the unit groups).

| Corner | Trim run | Commit | Offset before trim, mean (mV) | Offset sigma (mV) | Step (mV) | Step sigma (mV) | Worst carry, RMS (steps) | Unit sigma |
|---|---|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/ticab.toml trim --corner tt --samples 30` | 2507d9b | -0.172 | 2.93 | 0.463 | 0.0092 | 0.080 | 1.18 % |
| ss_cold | `signoff sim signoff/ticab.toml trim --corner ss_cold --samples 30` | e51b7ef | -0.245 | 3.14 | 0.362 | 0.0100 | 0.104 | 1.53 % |
| ff_hot | `signoff sim signoff/ticab.toml trim --corner ff_hot --samples 30` | e51b7ef | -0.188 | 2.77 | 0.561 | 0.0086 | 0.085 | 1.26 % |

The circuit is the same at both commits.

## Result

The run below was made with `make yield` on the working tree at commit 8ec0dad (`git rev-parse --short HEAD`), in which model/ticab.va, ticab/model.py, ticab/yield_run.py and model/mismatch.toml were not yet committed. The figures come from the model, fitted to the transistors with ticab_input and ticab_summing extracted (capacitance only) and the other leaves from their schematics. It took 19 minutes on 3 cores and ended with exit status 1, because 14 seeds failed.

| Corner | Seeds | At 1.0 mV or less | Worst residual (mV) |
|---|---|---|---|
| tt | 500 | 498 (99.6 %) | 0.239 |
| ss_cold | 500 | 492 (98.4 %) | 0.197 |
| ff_hot | 500 | 496 (99.2 %) | 0.297 |

The worst residual is taken over the seeds that calibrated. Every one of them lies within about half a step of zero (0.23, 0.18 and 0.28 mV at tt, ss_cold and ff_hot) plus the carry errors of the drawn unit groups. The largest are at tt seed 6 (code 37, 0.239 mV), ss_cold seed 443 (code 43, 0.197 mV) and ff_hot seed 140 (code 25, 0.297 mV). Seeds by residual:

| Residual | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.0 to 0.1 mV | 212 | 272 | 182 |
| 0.1 to 0.2 mV | 222 | 220 | 178 |
| 0.2 to 0.3 mV | 64 | 0 | 136 |
| 0.3 mV or more | 0 | 0 | 0 |
| Failed | 2 | 8 | 4 |

The offsets drawn before trim span -7.7 to 8.4 mV at tt, -8.3 to 9.0 mV at ss_cold and -7.4 to 8.0 mV at ff_hot, inside the trim range (14.6, 11.2 and 17.5 mV), and the codes found lie between 7 and 57. Calibration ended 142.5 us after vdd reached 4.5 V at tt and ss_cold and 143.3 us at ff_hot, the same for every seed.

### Failed seeds

Each failed seed ended with one trim line at half of dvdd, so the run reads no code for it:

| Corner | Seeds | Undecided line |
|---|---|---|
| tt | 197, 383 | trim1, trim0 |
| ss_cold | 62, 73, 101, 114, 143, 147, 157, 357 | trim0, trim0, trim3, trim3, trim0, trim1, trim0, trim1 |
| ff_hot | 87, 278, 297, 423 | trim1, trim2, trim0, trim1 |

In each of them one trial code left an effective offset within 2.8 uV of zero during its decide phase (0.04 to 1.25 uV at tt and ff_hot, 0.39 to 2.76 uV at ss_cold, worked out from the seed's draw with the model's own offset equation). The model's open-loop output then moves too little in the six decide cycles, cmp stays between the thresholds of the logic's input bridge, and the logic include passes that unknown level to ticab_cal as x, as it is meant to. The smallest margins among the seeds that calibrated were 2.4, 3.7 and 1.6 uV. The model has no noise, and on silicon noise and the flip-flop resolve such a decision one way or the other. The run does not simulate which, or the residual that follows, and it counts these seeds as failures.

## What the run leaves out

The model holds one offset for the whole common-mode range and calibrates at mid-supply, so the run says nothing about the offset over common mode. It has no noise, so a decision near its threshold stays undecided instead of going either way (see the failed seeds). The DAC's carries in the trim bench also hold a systematic part, which the run treats as random. The draws are independent normal variables, so the tails beyond what 30 trim samples show are an extrapolation.
