# The offset margin spent by moving the loop to LA2

When the offset loop moved from LA3's output to LA2's (doc/failures/strong-light-duty-cycle.md),
three offsets left the loop: LA3's own, the output buffer's divided by LA3's gain, and the
op-amp's, which now reaches the input through the gain up to LA2 (about 10 kOhm) instead of the
whole chain's. On commit 8f73154, `signoff sim signoff/henfiber_rx.toml offset -j 3` gave a
residual offset sigma of 0.231 and 0.252 uA at ss_cold (0 and 70 C) and 0.320 and 0.360 uA at
ff_cold, all at 1.62 V. The row still passed, but at ff_cold and 70 C 198 of 200 samples held
1 uA against 196 needed, about 2.8 sigma of margin.

## Cause

We found the largest terms by removing one group's mismatch at a time. In the kit, an instance's
mult enters only its mismatch terms, so a copy with mult=1e6 on a group keeps every operating
point and loses that group's draws, while every other device keeps its own. Each run was
`signoff sim signoff/henfiber_rx.toml offset --corner ff_cold --samples 60 --at temp=70 --at vdd=1.62 --schematic -j 3`
on the working tree of commit a2c06bd, with LA3 as its own copy of rx_la_stage and the mult
edits left uncommitted. Because the samples are the same in every run, the drop in variance is
that group's share.

| Mismatch removed | Sigma (uA) | Share of variance (uA^2) |
|---|---|---|
| none | 0.381 | 0.145 in all |
| op-amp mirror (xm3, xm4, pfet_01v8_lvt w=8 l=1) | 0.216 | 0.099 |
| LA3 loads (res_high_po w=1.41 l=4.45) | 0.347 | 0.025 |
| output buffer, all devices | 0.349 | 0.023 |
| output buffer preamplifier (pair and loads) | 0.359 | 0.016 |
| op-amp input pair (w=26 l=2) | 0.369 | 0.009 |
| LA3 pair (w=36 l=0.5) | 0.374 | 0.005 |

The mirror's threshold mismatch (10.9 mV um for the lvt pfet, against 3.4 mV um for the regular
nfet) times its gm over the weakly inverted pair's comes to about 3 mV at LA2's output by hand,
two thirds of the whole. The loads come next because res_high_po's contact heads have a
mismatch of 6.3 % over the root of the width, and at w=1.41 the heads alone give 0.9 % of R_L. With the mirror's
mismatch gone the sigma was still 0.216 uA, so the mirror alone could not restore 5 sigma.

## Fix

- The op-amp's mirror is w=20 l=4 (W/L 5). In strong inversion its input-referred offset falls
  with L at a given current, whatever W, and W/L 5 keeps V_SG at 0.78 V at ss_cold, where the
  input pair keeps 0.22 V of V_DS (0.73 V and 0.27 V before, from
  `signoff sim design/opamp_op.toml opamp_op --corner ss_cold,ff_cold --schematic` on commits
  a2c06bd and 9d1fe81). The lvt threshold rises with
  length, so W/L must not shrink as L grows. In the drawn core the mirror moved to the end of the
  pfet row with its dummies, because ahead of the second stage it pushed that stage's columns
  past the gaps between the nfet columns and the row past the uplinks at x = 8.2 um.
- LA3 is a cell of its own, rx_la_out, so that LA1 and LA2 (inside the loop) keep their size. Its
  loads are res_high_po w=5.73 l=21.7 (1.3 kOhm as before, 0.2 % each instead of 1.1 %), and its
  pair is twice as wide (w=72 l=0.5), which halves its own mismatch and raises its gain, so the
  output buffer's offset counts less.

With the same command and samples on the working tree that became commit 9d1fe81, the mirror
and the loads alone gave 0.184 uA, and with the doubled pair 0.153 uA.

## Result

`signoff sim signoff/henfiber_rx.toml offset --corner ss_cold,ff_cold -j 3 --out build/sim/offset`
on commit f0b4dda (extracted core, 200 samples at each condition, 800 runs in all, shared by
the offset and offset_sigma rows):

| Condition (1.62 V) | Sigma before (uA) | Sigma after (uA) | Mean after (uA) | Within 1 uA after |
|---|---|---|---|---|
| ss_cold, 0 C | 0.231 | 0.099 | 0.037 | 200 of 200 |
| ss_cold, 70 C | 0.252 | 0.105 | 0.044 | 200 of 200 |
| ff_cold, 0 C | 0.320 | 0.141 | 0.074 | 200 of 200 |
| ff_cold, 70 C | 0.360 | 0.153 | 0.100 | 200 of 200 |

The worst sigma is 0.153 uA, 6.5 sigma of the 1 uA limit. At ff_cold and 70 C the mean moved
from 0.036 uA (the first run of the Cause table, schematic) to 0.100 uA, because the second
stage (w=64 l=1) no longer has the mirror's length, so its V_SG sits 30 to 64 mV under the
mirror's and the first stage's gain refers that to the input. The row offset_sigma (sigma at
most 0.2 uA on the offset row's samples and conditions) now holds the margin.

The wider pair loads LA2 and the wider loads add some 7 fF to LA3's outputs, and the eyes barely
move. `signoff sim signoff/henfiber_rx.toml ber ber63 ber150 --corner tt,ss_cold,ss_hot,ff_cold -j 3`
on commit f0b4dda gives no errors anywhere, a worst eye63 of 0.890 UI at ss_cold (0.892 on commit
8f73154) and a worst eye150 of 0.942 UI at ss_hot. The op-amp's phase margin is 80 to 87 degrees
and the loop's 86 degrees at f_L of 142 to 256 kHz (`loop opamp` at the same corners and commit).
