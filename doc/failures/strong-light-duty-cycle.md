# The offset loop nulled LA3's duty cycle at strong light

At 63 uA average and 6 dB extinction (25.2 and 100.8 uA) LA3 is fully switched, so an integrator
on its output sees a square wave and nulls its duty cycle instead of the photocurrent's average.
`signoff sim signoff/henfiber_rx.toml ber63 --corner tt,ss_cold,ss_hot,ff_cold` on commit
e880f9e with the 6 dB deck gave no errors, but over bits 534 to 553 the sink carried 51 to 64 uA
instead of about 76 uA, which less the pedestal puts the slicing level at 39 uA (ss_cold) to
51 uA (ff_cold). The eye was 0.753, 0.613, 0.633 and 0.826 UI at tt, ss_cold, ss_hot and ff_cold.

The integrator now takes LA2's output, which is still nearly linear there (about 75 mV peak to
peak from the TIA at 6 dB, times two stages of about 3.3). The tap leaves one stage of gain out
of the loop, so R_int went from 0.9 to 0.29 MOhm to keep the low cutoff near 190 kHz. The sink
and its replica went from 8 to 24 um wide so that 77 uA (63 uA and the pedestal) needs ctl of
at most 1.15 V at ss_cold. At w=16 ctl already reached 1.19 V there with the loop still 2 uA short.
On commit 8f73154 the same command gives an eye of 0.955, 0.892, 0.905 and 0.969 UI with no
errors, and the sink ends at 73 to 75 uA.

The loop no longer cancels LA3's and the output buffer's offsets, and the op-amp's offset is now
referred to the input through about 10 dB less gain. `signoff sim signoff/henfiber_rx.toml offset
-j 3` on commit 8f73154 gives a sigma of 0.231 and 0.252 uA at ss, 0 and 70 C, and 0.320 and
0.360 uA at ff (0.073 to 0.126 uA before), with 200, 200, 199 and 198 of 200 samples within
1 uA against the row's 196. The low cutoff is 193, 167, 142 and 256 kHz at tt, ss_cold, ss_hot
and ff_cold.
