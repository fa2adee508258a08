# Corner crossings

The sign-off corners move the passives with the transistors (slow with high resistance and capacitance) and pair fast with cold and the high supply. The crossings below take the other combinations that the specification's ranges allow, and each block's shortest bench runs there once, outside CI, against the specification's limits.

| Corner | Process | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| ss_rclow | ss | low | 1.62 V | 0 C |
| ff_rchigh | ff | high | 1.98 V | 0 C |
| ff_hot | ff | low | 1.98 V | 70 C |
| ff_hot_1v62 | ff | low | 1.62 V | 70 C |

Every figure here is from one `make crossings` run (signoff sim design/crossings.toml, signoff 0) made on 2000-01-01 on the tree of commit 0000000. The drawn core (rx_core) is simulated as extracted from its layout and every other block as its schematic. The benches are those of signoff/henfiber_rx.toml (loop, tia, opamp, noise, startup, ld, ldloop) on the same deck files, and ldenable is run here alone. No mismatch samples were drawn, and the whole-receiver bit-error benches were not run at the crossings.

## Rows at the crossings

| Row | Limit | ss_rclow | ff_rchigh | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|
| loop_pm | at least 55 deg | 86.4 | 54.9 (missed) | 55 | no value |
| loop_flow | 120 to 300 kHz | 119.5 (missed) | 301.2 (missed) | 192 | 210 |
| tia_peaking | at most 1 dB | no value | no value | no value | no value |
| opamp_pm | at least 55 deg | no value | no value | no value | no value |
| noise | at most 0.5 uA | no value | no value | no value | no value |
| startup | at most 1 us | no value | no value | no value | no value |
| startup_settled | at most 0 | no value | no value | no value | no value |
| ld_assert | 4 to 8 uA | 6.2 | no value | no value | no value |
| ld_hyst | at least 1 uA | no value | no value | no value | no value |
| ld_loop_pm | at least 55 deg | no value | no value | no value | no value |

## Offset loop over the photocurrent

The sink's gm follows its current, so the low cutoff moves with the average photocurrent. The loop bench sets the light with its `light` parameter (10 uA in the sign-off), swept here at the sign-off's slow-hot and fast-cold corners.

| Row | Limit | Corner | Photocurrent | Figure | Status |
|---|---|---|---|---|---|
| loop_flow_light | 120 to 300 kHz | ss_hot | 0 uA | 116.3 | missed |
| loop_flow_light | 120 to 300 kHz | ss_hot | 3 uA | 125 | met |
| loop_flow_light | 120 to 300 kHz | ss_hot | 63 uA | 161.2 | met |
| loop_flow_light | 120 to 300 kHz | ff_cold | 0 uA | 181 | met |
| loop_flow_light | 120 to 300 kHz | ff_cold | 3 uA | 200 | met |
| loop_flow_light | 120 to 300 kHz | ff_cold | 63 uA | 310.5 | missed |

## Light detect while en rises in the dark

The ldenable bench raises en at 1 us with the supply on and no light, and reports the peak of ld over the next 39 us. The specification sets no limit here, so half the lowest supply (0.81 V) stands in for a false assertion.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| ld_dark_enable | at most 810000 uV | 0.68 | 0.5 | 812000 (missed) | 0.7 |

## Misses

Each of these misses its row's limit, or gave no value, in this run:

- loop_pm at ff_rchigh: 54.9 deg
- loop_pm at ff_hot_1v62: no value
- loop_flow at ss_rclow: 119.5 kHz
- loop_flow at ff_rchigh: 301.2 kHz
- tia_peaking at ss_rclow: no value
- tia_peaking at ff_rchigh: no value
- tia_peaking at ff_hot: no value
- tia_peaking at ff_hot_1v62: no value
- opamp_pm at ss_rclow: no value
- opamp_pm at ff_rchigh: no value
- opamp_pm at ff_hot: no value
- opamp_pm at ff_hot_1v62: no value
- noise at ss_rclow: no value
- noise at ff_rchigh: no value
- noise at ff_hot: no value
- noise at ff_hot_1v62: no value
- startup at ss_rclow: no value
- startup at ff_rchigh: no value
- startup at ff_hot: no value
- startup at ff_hot_1v62: no value
- startup_settled at ss_rclow: no value
- startup_settled at ff_rchigh: no value
- startup_settled at ff_hot: no value
- startup_settled at ff_hot_1v62: no value
- ld_assert at ff_rchigh: no value
- ld_assert at ff_hot: no value
- ld_assert at ff_hot_1v62: no value
- ld_hyst at ss_rclow: no value
- ld_hyst at ff_rchigh: no value
- ld_hyst at ff_hot: no value
- ld_hyst at ff_hot_1v62: no value
- ld_loop_pm at ss_rclow: no value
- ld_loop_pm at ff_rchigh: no value
- ld_loop_pm at ff_hot: no value
- ld_loop_pm at ff_hot_1v62: no value
- loop_pm_light: 0 values of 6
- loop_flow_light at ss_hot, 0 uA: 116.3 kHz
- loop_flow_light at ff_cold, 63 uA: 310.5 kHz
- ld_dark_enable at ss_hot: 812000 uV

Written by tools/crossings_record.py from the run's spec/values.csv; `make crossings` rewrites it.
