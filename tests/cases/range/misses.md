<!-- Written by tools/range_record.py (make range), all but the section Reading, which is kept from the file it replaces. -->
# Receiver at the link's strongest signal

The strongest signal that the link delivers is 63 uA average, the LED's 0 dBm less 2 dB of connectors at 0.1 A/W. The sink, R_S, the op-amp's output range and the TIAs' headroom are sized for it ("henfiber-rx architecture", section Budgets, Range), and finding 8 of "Design review of the henfiber-rx plan" (row 8 of doc/design_review.rst) asks whether the TIA's load leaves saturation on a one at ss_cold. The ber63 bench is the ber bench with the photodiode's light at 63 uA average and 6 dB of extinction, so the PRBS7 pattern swings between 25.2 and 100.8 uA, and ber63_10db is the same at 10 dB, between 11.45 and 114.5 uA. en rises at 0 with the pattern running, and the measurement code compares bits 300 to 553 as in the sign-off.

Every figure here is from one `make range` run (signoff sim tests/cases/range/range.toml ber63, signoff 0) made on 2000-01-01 on the tree of commit 0000000. The drawn core (rx_core) is simulated as extracted from its layout and every other block as its schematic. No mismatch samples were drawn, and the corner crossings were not run.

## Rows

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| ber63 | at most 0 bits | 0 | 0 | 0 | 2 (missed) |
| eye63 | at least 0.6 UI | 0.7467 | 0.59 (missed) | 0.6843 | 0.7935 |

## Headroom

Each TIA's load drains into the core's output port (outs for the signal TIA, outr for the reference) and has its source on vdd. The extracted netlist keeps both names, so the bench reads V_SD as v(vdd) less v(xdut.outs) or v(xdut.outr). The sink draws from pdref through R_S, and its current settles at the average photocurrent plus the pedestal. The op-amp's output device is read from its source net, which Magic names xop_s5, to ctl. Each reading is taken over bits 300 to 553 (3.0 to 5.54 us) unless it names other bits.

| Figure | Reading | Unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| load_sig_vsd_min | least V_SD of the signal TIA's load | V | 0.4557 | 0.1822 | 0.2496 | 0.6799 |
| load_ref_vsd_min | least V_SD of the reference TIA's load | V | 0.5419 | 0.2808 | 0.3524 | 0.7476 |
| pdref_min | least voltage at pdref, the sink's drain | V | 0.6409 | 0.6787 | 0.6407 | 0.6299 |
| sink_vds_min | least V_DS of the sink | V | 0.4657 | 0.5144 | 0.4637 | 0.453 |
| rs_drop_max | greatest drop across R_S | V | 0.166 | 0.1596 | 0.1702 | 0.1653 |
| sink_first_ua | sink current over bits 300 to 319 | uA | 38.36 | 33.35 | 33.91 | 44.57 |
| sink_last_ua | sink current over bits 534 to 553 | uA | 46.07 | 40.14 | 41.48 | 52.98 |
| pedestal_avg_ua | pedestal current | uA | 13.05 | 12.33 | 12.61 | 13.63 |
| ctl_max | greatest ctl | V | 1.014 | 1.013 | no value | 1.02 |
| opamp_out_vsd_min | least V_SD of the op-amp's output device | V | 0.7655 | 0.5822 | 0.5825 | 0.9413 |
| idd_ma | supply current | mA | 4.347 | 3.545 | 3.856 | 4.957 |

## Reading

The signal TIA's load keeps 0.18 V of V_SD at ss_cold on the ones.

The sink carries 40 to 53 uA at the end of the pattern.

## Misses

Each of these misses its row's limit, or gave no value, in this run:

- ber63 at ff_cold: 2 bits
- eye63 at ss_cold: 0.59 UI
- ctl_max at ss_hot: no value

Written by tools/range_record.py from the logs of the runs; `make range` rewrites it and keeps the section Reading.
