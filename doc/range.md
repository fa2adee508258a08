<!-- Written by tools/range_record.py (make range), all but the section Reading, which is kept from the file it replaces. -->
# Receiver at the link's strongest signal

The strongest signal that the link delivers is 63 uA average, the LED's 0 dBm less 2 dB of connectors at 0.1 A/W. The sink, R_S, the op-amp's output range and the TIAs' headroom are sized for it ("henfiber-rx architecture", section Budgets, Range), and finding 8 of "Design review of the henfiber-rx plan" (row 8 of doc/design_review.rst) asks whether the TIA's load leaves saturation on a one at ss_cold. The ber63 bench is the ber bench with the photodiode's light at 63 uA average and 6 dB of extinction, so the PRBS7 pattern swings between 25.2 and 100.8 uA, and ber63_10db is the same at 10 dB, between 11.45 and 114.5 uA. en rises at 0 with the pattern running, and the measurement code compares bits 300 to 553 as in the sign-off.

Every figure here is from one `make range` run (signoff sim design/range.toml ber63 ber63_10db, signoff 1.6c) made on 2026-12-23 on the tree of commit f08bde3. The drawn core (rx_core) is simulated as extracted from its layout and every other block as its schematic. No mismatch samples were drawn, and the corner crossings were not run.

## Rows

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| ber63 | at most 0 bits | 0 | 0 | 0 | 0 |
| eye63 | at least 0.6 UI | 0.954 | 0.8901 | 0.9031 | 0.9665 |
| ber63_10db | at most 0 bits | 0 | 0 | 0 | 0 |
| eye63_10db | at least 0.6 UI | 0.9343 | 0.8605 | 0.8764 | 0.9621 |

## Headroom

Each TIA's load drains into the core's output port (outs for the signal TIA, outr for the reference) and has its source on vdd. The extracted netlist keeps both names, so the bench reads V_SD as v(vdd) less v(xdut.outs) or v(xdut.outr). The sink draws from pdref through R_S, and its current settles at the average photocurrent plus the pedestal. The op-amp's output device is read from its source net, which Magic names xop_s5, to ctl. Each reading is taken over bits 300 to 553 (3.0 to 5.54 us) unless it names other bits.

### ber63

| Figure | Reading | Unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| load_sig_vsd_min | least V_SD of the signal TIA's load | V | 0.4706 | 0.1977 | 0.2661 | 0.6927 |
| load_ref_vsd_min | least V_SD of the reference TIA's load | V | 0.507 | 0.2394 | 0.3101 | 0.7227 |
| pdref_min | least voltage at pdref, the sink's drain | V | 0.6388 | 0.676 | 0.638 | 0.6283 |
| sink_vds_min | least V_DS of the sink | V | 0.3419 | 0.3615 | 0.3089 | 0.3666 |
| rs_drop_max | greatest drop across R_S | V | 0.2812 | 0.3009 | 0.3123 | 0.2459 |
| sink_first_ua | sink current over bits 300 to 319 | uA | 72.27 | 65.68 | 66.82 | 74.8 |
| sink_last_ua | sink current over bits 534 to 553 | uA | 74.94 | 73.36 | 73.99 | 74.63 |
| pedestal_avg_ua | pedestal current | uA | 13.05 | 12.33 | 12.62 | 13.63 |
| ctl_max | greatest ctl | V | 1.104 | 1.151 | 1.146 | 1.055 |
| opamp_out_vsd_min | least V_SD of the op-amp's output device | V | 0.6747 | 0.4439 | 0.4505 | 0.906 |
| idd_ma | supply current | mA | 4.378 | 3.57 | 3.884 | 4.986 |

### ber63_10db

| Figure | Reading | Unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| load_sig_vsd_min | least V_SD of the signal TIA's load | V | 0.4559 | 0.1824 | 0.2498 | 0.68 |
| load_ref_vsd_min | least V_SD of the reference TIA's load | V | 0.507 | 0.2443 | 0.3136 | 0.7213 |
| pdref_min | least voltage at pdref, the sink's drain | V | 0.6391 | 0.6767 | 0.6386 | 0.6283 |
| sink_vds_min | least V_DS of the sink | V | 0.3428 | 0.3803 | 0.3225 | 0.3618 |
| rs_drop_max | greatest drop across R_S | V | 0.2804 | 0.2835 | 0.2998 | 0.2505 |
| sink_first_ua | sink current over bits 300 to 319 | uA | 66.77 | 57.19 | 58.95 | 72.79 |
| sink_last_ua | sink current over bits 534 to 553 | uA | 73.89 | 68.85 | 70.64 | 74.32 |
| pedestal_avg_ua | pedestal current | uA | 13.05 | 12.33 | 12.62 | 13.63 |
| ctl_max | greatest ctl | V | 1.103 | 1.125 | 1.126 | 1.063 |
| opamp_out_vsd_min | least V_SD of the op-amp's output device | V | 0.6759 | 0.4708 | 0.4705 | 0.8986 |
| idd_ma | supply current | mA | 4.379 | 3.566 | 3.881 | 4.988 |

## Reading

The signal TIA's load does not depend on the offset loop. On the ones it keeps 0.18 V of V_SD at ss_cold, 18 mV short of the 0.2 V budget of finding 8 but above the 0.14 V of the earlier sweep of the TIA alone (doc/design_review.rst, row 8), and at least 0.25 V at the other corners. The load was sized for 0.18 V of V_dsat at tt, and whether it is still saturated at ss_cold on the ones was not read.

At 63 uA the limiter is driven hard, so its output is a limited square wave and the offset loop nulls that wave's duty cycle rather than the photocurrent's average. loop63.dat of the same runs shows ctl rising at about 0.04 V/us after the preset and levelling out near 1.0 V by 5 us at tt (1.0035 V at 5.0 us, 1.0023 V at 5.6 us) and nearly so at ss_cold (1.0050 and 1.0070 V). The sink then carries 40 to 53 uA instead of the 75 to 77 uA that the average and the pedestal would need, so the slicing level sits at 28 to 39 uA, low in the eye, and the slow optical edges leave an eye of 0.67 to 0.79 UI with no errors. The sink's V_DS (at least 0.45 V), the drop across R_S (at most 0.17 V) and the op-amp's output device (at least 0.58 V of V_SD) keep their headroom at that point. The headroom of a sink carrying the full 75 uA (about 0.3 V across R_S when scaled by hand) was not reached in this run.

## Misses

No row of this run misses its limit, and every reading has a value.

Written by tools/range_record.py from the logs of the runs; `make range` rewrites it and keeps the section Reading.
