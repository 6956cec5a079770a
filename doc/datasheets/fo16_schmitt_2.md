<!-- Written by fo16/bench/datasheet.py (make datasheet); the figures name the runs that made them. -->
# fo16_schmitt_2

fo16_schmitt_2 is the receiver of the fo16 pad ring: X follows A, with hysteresis, so that a slow or noisy edge from a pad gives one clean edge inside. A six-transistor Schmitt trigger drives an inner node, and an inverter of two fingers drives X. Each feedback device is two gates in series, a quarter of the strength of the two input fingers beside it, which sets the thresholds near 0.58 and 0.42 of the supply.

The kit's hd library has no Schmitt cell, so there is none to set this one beside.

## Pins

| pin | direction | function |
|---|---|---|
| A | input | |
| X | output | A, with hysteresis |
| VPWR, VGND | supply | |
| VPB, VNB | wells | |

## Thresholds

VT+ is the level of A at which X rises through half the supply while A ramps from 0 V to the supply over 1 us, and VT- the level at which X falls while A ramps back over 1 us. The specification bounds them at 0.65 and 0.35 of the supply, at least 0.15 V apart.

| corner | VT+ (V) | bound | VT- (V) | bound | hysteresis (V) |
|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 1.042 | at most 1.17 | 0.751 | at least 0.63 | 0.291 |
| ss, 1.60 V, 100 C | 0.960 | at most 1.04 | 0.699 | at least 0.56 | 0.261 |
| ff, 1.95 V, -40 C | 1.101 | at most 1.2675 | 0.796 | at least 0.6825 | 0.304 |

The tt and ss rows are signoff's spec table (`build/signoff/fo16/spec/values.csv`) from `signoff run signoff/fo16.toml`, on the netlist that `signoff extract` writes. The ff row is the spec table of `signoff run signoff/fo16-ff.toml`, which `make corners` runs and keeps in `reports/fo16-ff.md`.

## Timing

Read from the Liberty files at 0.1 ns input slew and 10 fF: tt and ss as built, and ff as committed in `lib/`, since only `make corners` builds it.

| corner | delay rising (ps) | delay falling (ps) | input capacitance (fF) |
|---|---|---|---|
| tt | 188.6 | 245.3 | 8.25 |
| ss | 257.7 | 326.0 | 8.12 |
| ff | 152.1 | 202.5 | 8.37 |

The delays include the time that A takes to pass from half the supply to the threshold, which grows with its slew.
