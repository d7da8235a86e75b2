# TICAB

TICAB is a test buffer.

## Block diagram

```
inp -> [buffer] -> out
```

## Ports of ticab_analog

| Port | Direction | Level | Meaning |
|---|---|---|---|
| inp | input | 0 to vdd | Buffer input |
| cal | input | dvdd | Calibration |
| pd | input | dvdd | Power-down |
| vdd, vss | supply | 4.5 to 5.5 V | Analog supply and ground |

ticab_cal adds clk.

## Ports of ticab_cal

| Port of ticab_cal | Direction | Meaning |
|---|---|---|
| clk | input | Clock |

## Calibration sequence

| Phase | Cycles of clk |
|---|---|
| Wait | 32 |

## Modes

| Mode | out |
|---|---|
| Power-down | High-impedance |
