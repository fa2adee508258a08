# Long pfet_01v8_lvt devices ran out of headroom at ss_cold

At ss_cold the offset loop's low cutoff fell to 72 kHz. The op-amp's mirror (pfet_01v8_lvt,
L = 4 um) needed 1.01 V of V_SG at 5 uA, which put the input pair in triode and left the
op-amp a gain of 2.4 at 20 kHz. The same trap starved the pedestal, a pfet_01v8 of L = 4 um
that needed about 1.4 V. Both now use pfet_01v8_lvt at L = 1 um (0.72 V and 0.85 V at
ss_cold). The lvt threshold rises with length, so long lvt devices are not a headroom fix.
