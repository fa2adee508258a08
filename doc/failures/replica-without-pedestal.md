# The preset's replica left out the pedestal

When en rises, ctl is preset to the gate of a replica sink so that the loop starts near its
operating point at 10 uA. The replica was fed 20 uA, but the sink then carries the average and
the 14 uA pedestal, 24 uA, so the loop started 6 uA off. The replica's mirror (xmp6 in rx_bias)
now gives 24 uA.

The ber3 bench (3 uA average at 10 dB extinction, 0.545 and 5.45 uA) checks the weak end, where
the preset leaves the slicing level above the '1' level and the loop must pull it down before
bit 300. `signoff sim signoff/henfiber_rx.toml ber3 --corner tt,ss_cold,ss_hot,ff_cold` on commit
8f73154 gives no errors at any corner, with the sink at 16.0 to 16.8 uA over bits 300 to 319.
