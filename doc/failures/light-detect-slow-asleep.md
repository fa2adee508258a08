# Light detect took 4.8 to 7.6 us to wake a sleeping receiver

With the taps cut from 0.93 to 0.13 MOhm, light detect asserted 4.8 to 7.6 us after 10 uA
reached the sleeping receiver, and 4.0 to 5.2 us after 8 uA reached it awake (`signoff sim
design/sleep.toml ldwake` on the working tree of commit 34473a5), against the plan's 1.5 us and
the 4.27 us dwell. The tap filter was not what set it. The followers' feedback sinks and their
copies were long devices (w=20 l=20, W/L 1) with little gm at 3.3 uA, so the R_V current, which
differs between the two followers, followed the tap with a time constant of about 5 us. The
flip mirrors (the same size) added about 0.7 us, and the follower's input gates add to the
tap's 6.4 pF, so a tap of 0.13 MOhm behaved like 1.6 us.

The sinks, their copies and the flip mirrors are now W/L 16 at the same area (w=80 l=5, and
w=40 l=5 for the nfet mirror), near weak inversion with about four times the gm, and the taps
are 33 kOhm. The same run on the tree of commit 2995b3a gives 1.41 to 1.96 us asleep at 10 uA and 1.59 to 2.18 us awake at
8 uA, the threshold moves by under 0.1 uA, and ld_loop_pm is 58.0 to 61.3 deg over both modes
and both followers. The plan's 1.5 us is not met at ss_hot and ss_cold. What it was for holds:
the wake bench counts no errors from bit 300, and valid after a wake uses its own, shorter count.
