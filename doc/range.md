<!-- Written by tools/range_record.py (make range), all but the section Reading, which is kept from the file it replaces. -->
# Receiver at the link's strongest signal

The strongest signal that the link delivers is 63 uA average, the LED's 0 dBm less 2 dB of connectors at 0.1 A/W. The sink, R_S, the op-amp's output range and the TIAs' headroom are sized for it ("henfiber-rx architecture", section Budgets, Range), and finding 8 of "Design review of the henfiber-rx plan" (row 8 of doc/design_review.rst) asks whether the TIA's load leaves saturation on a one at ss_cold. The ber63 bench is the ber bench with the photodiode's light scaled 6.3 times, so the PRBS7 pattern swings between 11.3 and 114.7 uA. en rises at 0 with the pattern running, and the measurement code compares bits 300 to 553 as in the sign-off.

Every figure here is from one `make range` run (signoff sim design/range.toml ber63, signoff 1.6c) made on 2026-12-22 on the tree of commit 3ff25c4 with uncommitted changes. The drawn core (rx_core) is simulated as extracted from its layout and every other block as its schematic. No mismatch samples were drawn, and the corner crossings were not run.

## Rows

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| ber63 | at most 0 bits | 0 | 0 | 0 | 0 |
| eye63 | at least 0.6 UI | 0.751 | 0.6835 | 0.6944 | 0.7954 |

## Headroom

Each TIA's load drains into the core's output port (outs for the signal TIA, outr for the reference) and has its source on vdd. The extracted netlist keeps both names, so the bench reads V_SD as v(vdd) less v(xdut.outs) or v(xdut.outr). The sink draws from pdref through R_S, and its current settles at the average photocurrent plus the pedestal. The op-amp's output device is read from its source net, which Magic names xop_s5, to ctl. Each reading is taken over bits 300 to 553 (3.0 to 5.54 us) unless it names other bits.

| Figure | Reading | Unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| load_sig_vsd_min | least V_SD of the signal TIA's load | V | 0.4667 | 0.1918 | 0.2608 | 0.69 |
| load_ref_vsd_min | least V_SD of the reference TIA's load | V | 0.5539 | 0.292 | 0.3652 | 0.7586 |
| pdref_min | least voltage at pdref, the sink's drain | V | 0.6353 | 0.6733 | 0.6347 | 0.6248 |
| sink_vds_min | least V_DS of the sink | V | 0.4614 | 0.5104 | 0.4592 | 0.4491 |
| rs_drop_max | greatest drop across R_S | V | 0.1649 | 0.1585 | 0.169 | 0.1643 |
| sink_first_ua | sink current over bits 300 to 319 | uA | 38.08 | 33.22 | 33.73 | 44.28 |
| sink_last_ua | sink current over bits 534 to 553 | uA | 45.75 | 39.84 | 41.18 | 52.66 |
| pedestal_avg_ua | pedestal current | uA | 13.05 | 12.33 | 12.62 | 13.63 |
| ctl_max | greatest ctl | V | 1.011 | 1.011 | 1.011 | 1.018 |
| opamp_out_vsd_min | least V_SD of the op-amp's output device | V | 0.7681 | 0.5848 | 0.5853 | 0.9437 |
| idd_ma | supply current | mA | 4.09 | 3.336 | 3.629 | 4.676 |

## Reading

The signal TIA's load does not depend on the offset loop, and on the ones it keeps 0.19 V of V_SD at ss_cold, 8 mV short of the 0.2 V budget of finding 8 but above the 0.14 V of the earlier sweep of the TIA alone (doc/design_review.rst, row 8), and at least 0.26 V at the other corners. The offset loop was still acquiring at the end of the record, with the sink at 33 to 44 uA at bit 300 and 40 to 53 uA at bit 553 against the 75 to 77 uA that the average and the pedestal need, so dout's threshold sat at the reference input's 21 to 39 uA instead of the 63 uA average, and the eye closed to 0.68 UI at ss_cold with no errors. The sink's V_DS (at least 0.45 V), the drop across R_S (at most 0.17 V, about 0.3 V when scaled by hand to 75 uA) and ctl (at most 1.02 V and still rising) were therefore read partway through acquisition, and this run does not cover the settled headroom of the sink, R_S and the op-amp at 63 uA.

## Misses

No row of this run misses its limit, and every reading has a value.

Written by tools/range_record.py from the logs of the runs; `make range` rewrites it and keeps the section Reading.
