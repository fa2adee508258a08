# Corner crossings

The sign-off corners move the passives with the transistors (slow with high resistance and capacitance) and pair fast with cold and the high supply. The crossings below take the other combinations that the specification's ranges allow, and each block's shortest bench runs there once, outside CI, against the specification's limits.

| Corner | Process | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| ss_rclow | ss | low | 1.62 V | 0 C |
| ff_rchigh | ff | high | 1.98 V | 0 C |
| ff_hot | ff | low | 1.98 V | 70 C |
| ff_hot_1v62 | ff | low | 1.62 V | 70 C |

Every figure here is from one `make crossings` run (signoff sim design/crossings.toml, signoff 1.6c) made on 2026-12-22 on the tree of commit e630244. The drawn core (rx_core) is simulated as extracted from its layout and every other block as its schematic. The benches are those of signoff/henfiber_rx.toml (loop, tia, opamp, noise, startup, ld, ldloop) on the same deck files, and ldenable is run here alone. No mismatch samples were drawn, and the whole-receiver bit-error benches were not run at the crossings.

## Rows at the crossings

| Row | Limit | ss_rclow | ff_rchigh | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|
| loop_pm | at least 55 deg | 86.5 | 85.75 | 86.18 | 86.78 |
| loop_flow | 120 to 300 kHz | 200.8 | 203.5 | 189.9 | 153.7 |
| tia_peaking | at most 1 dB | 0.7434 | 0.004556 | 0.1039 | 0.147 |
| opamp_pm | at least 55 deg | 87.74 | 94.57 | 86.79 | 86.63 |
| noise | at most 0.5 uA | 0.1329 | 0.1106 | 0.1388 | 0.1417 |
| startup | at most 1 us | 0.04017 | 0.4037 | 0.1644 | 0.1801 |
| startup_settled | at most 0 | 0 | 0 | 0 | 0 |
| ld_assert | 4 to 8 uA | 6.188 | 6.184 | 6.218 | 6.208 |
| ld_hyst | at least 1 uA | 1.648 | 1.708 | 1.688 | 1.708 |
| ld_loop_pm | at least 55 deg | 60.48 | 87.51 | 73.98 | 68.21 |

## Offset loop over the photocurrent

The sink's gm follows its current, so the low cutoff moves with the average photocurrent. The loop bench sets the light with its `light` parameter (10 uA in the sign-off), swept here at the sign-off's slow-hot and fast-cold corners.

| Row | Limit | Corner | Photocurrent | Figure | Status |
|---|---|---|---|---|---|
| loop_pm_light | at least 55 deg | ss_hot | 0 uA | 87.11 | met |
| loop_pm_light | at least 55 deg | ss_hot | 3 uA | 86.89 | met |
| loop_pm_light | at least 55 deg | ss_hot | 63 uA | 85.99 | met |
| loop_pm_light | at least 55 deg | ff_cold | 0 uA | 86.5 | met |
| loop_pm_light | at least 55 deg | ff_cold | 3 uA | 86.25 | met |
| loop_pm_light | at least 55 deg | ff_cold | 63 uA | 84.76 | met |
| loop_flow_light | 120 to 300 kHz | ss_hot | 0 uA | 111.4 | missed |
| loop_flow_light | 120 to 300 kHz | ss_hot | 3 uA | 119.5 | missed |
| loop_flow_light | 120 to 300 kHz | ss_hot | 63 uA | 150.3 | met |
| loop_flow_light | 120 to 300 kHz | ff_cold | 0 uA | 210.6 | met |
| loop_flow_light | 120 to 300 kHz | ff_cold | 3 uA | 225.6 | met |
| loop_flow_light | 120 to 300 kHz | ff_cold | 63 uA | 312 | missed |

## Light detect while en rises in the dark

The ldenable bench raises en at 1 us with the supply on and no light, and reports the peak of ld over the next 39 us. The specification sets no limit here, so half the lowest supply (0.81 V) stands in for a false assertion.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| ld_dark_enable | at most 810000 uV | 0.7045 | 0.6925 | 1.306 | 2.396 |

## Misses

Each of these misses its row's limit, or gave no value, in this run:

- loop_flow_light at ss_hot, 0 uA: 111.4 kHz
- loop_flow_light at ss_hot, 3 uA: 119.5 kHz
- loop_flow_light at ff_cold, 63 uA: 312 kHz

Written by tools/crossings_record.py from the run's spec/values.csv; `make crossings` rewrites it.
