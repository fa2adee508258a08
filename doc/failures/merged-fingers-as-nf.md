# Merged fingers written as one wide device moved the slow corner

The first merge of the extracted core's parallel fingers wrote each group as one device of their
total width with nf set to the finger count (w=320 nf=32 for the TIA's input device), as the
schematic draws it. At tt every figure stayed put, but at ss_cold the 3 uA eye of ber3 fell from
0.960 to 0.930 UI and its acquisition grew from 1340 to 1620 ns, the 150 Mb/s eye fell from 0.951
to 0.928 UI, and the supply current moved by about 0.5 % at the slow and fast corners
(`signoff run signoff/henfiber_rx.toml` on commit 48ee385, against the CI run of commit 649c4fe).

The cause is the kit's subcircuit, which scales each corner's threshold shift by a factor in w,
(0.035*7/w+0.965) for nfet_01v8. It reads the w given on the instance, so w=320 takes 0.965
where each 10 um finger takes 0.990, and a wide device sees 2.5 % less of the corner's shift than
its fingers do. A single test device showed it: 32 fingers of w=10 l=0.15 at ff and 0 C drew
2.878 mA, w=320 nf=32 drew 2.825 mA.

Each group is now one device of the finger's own size with m set to the count, which ngspice
multiplies, and mult set to the same count, which the kit's subcircuit uses only to scale
mismatch as one device of the whole area. The same test device then drew 2.878 mA, and ber at
tt gave the per-finger netlist's figures to the printed digit (doc/step-study.md).
