# Corner crossings

The sign-off corners move the passives with the transistors (slow with high resistance and capacitance) and pair fast with cold and the high supply. The crossings below take the other combinations that the specification's ranges allow, and each block's shortest bench runs there once, outside CI, against the specification's limits.

| Corner | Process | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| ss_rclow | ss | low | 1.62 V | 0 C |
| ff_rchigh | ff | high | 1.98 V | 0 C |
| ff_hot | ff | low | 1.98 V | 70 C |
| ff_hot_1v62 | ff | low | 1.62 V | 70 C |

Every figure here is from one `make crossings` run (signoff sim design/crossings.toml, signoff 1.6c) made on 2026-12-23 on the tree of commit f08bde3. The drawn core (rx_core) is simulated as extracted from its layout and every other block as its schematic. The benches are those of signoff/henfiber_rx.toml (loop, tia, opamp, noise, startup, ld, ldloop) on the same deck files, and ldenable is run here alone. No mismatch samples were drawn, and the whole-receiver bit-error benches were not run at the crossings.

## Rows at the crossings

| Row | Limit | ss_rclow | ff_rchigh | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|
| loop_pm | at least 55 deg | 86.12 | 86.1 | 85.89 | 86.29 |
| loop_flow | 120 to 300 kHz | 225 | 190.4 | 206.9 | 179.1 |
| tia_peaking | at most 1 dB | 0.7431 | 0.004587 | 0.1035 | 0.1467 |
| opamp_pm | at least 55 deg | 80.61 | 87.31 | 78.64 | 78.67 |
| noise | at most 0.5 uA | 0.1329 | 0.1099 | 0.1392 | 0.1419 |
| startup | at most 1 us | 0.4756 | 0.4104 | 0.1619 | 0.1768 |
| startup_settled | at most 0 | 0 | 0 | 0 | 0 |
| ld_assert | 4 to 8 uA | 6.188 | 6.19 | 6.223 | 6.207 |
| ld_hyst | at least 1 uA | 1.648 | 1.715 | 1.692 | 1.704 |
| ld_loop_pm | at least 55 deg | 60.48 | 87.51 | 73.98 | 68.21 |

## Offset loop over the photocurrent

The sink's gm follows its current, so the low cutoff moves with the average photocurrent. The loop bench sets the light with its `light` parameter (10 uA in the sign-off), swept here at the sign-off's slow-hot and fast-cold corners.

| Row | Limit | Corner | Photocurrent | Figure | Status |
|---|---|---|---|---|---|
| loop_pm_light | at least 55 deg | ss_hot | 0 uA | 86.97 | met |
| loop_pm_light | at least 55 deg | ss_hot | 3 uA | 86.73 | met |
| loop_pm_light | at least 55 deg | ss_hot | 63 uA | 85.53 | met |
| loop_pm_light | at least 55 deg | ff_cold | 0 uA | 86.5 | met |
| loop_pm_light | at least 55 deg | ff_cold | 3 uA | 86.23 | met |
| loop_pm_light | at least 55 deg | ff_cold | 63 uA | 84.69 | met |
| loop_flow_light | 120 to 300 kHz | ss_hot | 0 uA | 118.4 | missed |
| loop_flow_light | 120 to 300 kHz | ss_hot | 3 uA | 127.7 | met |
| loop_flow_light | 120 to 300 kHz | ss_hot | 63 uA | 171.9 | met |
| loop_flow_light | 120 to 300 kHz | ff_cold | 0 uA | 213.9 | met |
| loop_flow_light | 120 to 300 kHz | ff_cold | 3 uA | 229.9 | met |
| loop_flow_light | 120 to 300 kHz | ff_cold | 63 uA | 320.6 | missed |

## Light detect while en rises in the dark

The ldenable bench raises en at 1 us with the supply on and no light, and reports the peak of ld over the next 39 us. The specification sets no limit here, so half the lowest supply (0.81 V) stands in for a false assertion.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| ld_dark_enable | at most 810000 uV | 0.7099 | 0.3406 | 1.295 | 2.395 |

## Misses

Each of these misses its row's limit, or gave no value, in this run:

- loop_flow_light at ss_hot, 0 uA: 118.4 kHz
- loop_flow_light at ff_cold, 63 uA: 320.6 kHz

Written by tools/crossings_record.py from the run's spec/values.csv; `make crossings` rewrites it.
