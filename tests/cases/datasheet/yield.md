# Calibration yield

Test record in the form of doc/yield.md.

## Result

| Corner | Seeds | At 1.0 mV or less | Worst residual (mV) |
|---|---|---|---|
| tt | 500 | 500 | 0.31 |
| ss_cold | 500 | 499 | 1.02 |

## Method

Not read by the datasheet.
