# tia_peaking at the ss crossing with low passives

The row's limit is 1 dB. At the crossing ss_rclow (ss transistors, low resistors and capacitors,
1.62 V, 0 C) the signal TIA peaked by 1.064 dB in the `make crossings` run on commit 77b7342
(doc/crossings.md as it stood then). Low R_F raises the shunt loop's gain, and the slow gain
stage's output pole and follower then leave it less margin.

## Attempt 1: more TIA bias current

Every current in the TIA pair comes from ibtia, which rx_bias sources (a schematic block, so the
drawn core is unchanged). The gain node's pole and the follower move up with the current, and the
shunt loop's Q falls. `signoff sim design/crossings.toml tia` on a copy of the tree, with xmp1 of
rx_bias at 9, 10 and 12 um (22.5, 25 and 30 uA against 20 uA), gave 0.743, 0.459 and 0.059 dB at
ss_rclow, and at most 0.15 dB at the other crossings. We took 22.5 uA, the least that meets the
row with margin, because the current costs supply (0.26 mA more at tt) and moves the TIA's
operating point little (about 4 mV of V_GS). The same copy then ran tia, noise, loop, startup,
opamp, ldloop, ber and dark at the four locked corners, and every row was met (tia_peaking 0.24
to 0.49 dB, eye 0.964 to 0.974 UI, dark_sink 0.166 and 0.187).

The row is met at every crossing in the `make crossings` run that doc/crossings.md now holds.
