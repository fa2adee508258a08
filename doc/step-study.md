# Transient step study

Every whole-receiver transient bench simulates the whole receiver, with the core as extracted from
its layout and the other blocks as schematics. ngspice's time step is bounded by the fourth
argument of each tran line, the largest step, and at 50 ps such a bench costs about 60
CPU-seconds per simulated microsecond. We doubled the largest step of each of these benches at
tt and at ss_hot and compared every figure that the bench prints with today's step. The larger
step is kept where the figures hold, which is the case for the five bit-error benches. They now
cost about 45 % less CPU per run.

| Bench | Largest step before | Largest step now | CPU s at tt, before and now |
|---|---|---|---|
| ber | 50 ps | 100 ps | 322 and 177 |
| ber150 | 33 ps | 66 ps | 330 and 183 |
| powerup | 50 ps | 100 ps | 353 and 190 |
| acquire | 50 ps | 100 ps | 323 and 173 |
| ber63 (range) | 50 ps | 100 ps | 339 and 193 |
| startup | 2 ns | 2 ns, kept | 14 |
| offset | 200 ps | 200 ps, kept | 4 |
| ld | 1 us | 1 us, kept | 6 |

## Criteria

A bit-error bench takes the larger step when its errors are unchanged and its eye moves by at
most 0.005 UI at both corners. A bench without an eye takes it only when every figure that it
prints stays within what its measurement resolves, in the nominal run and in each of three
mismatch samples where CI runs the bench over mismatch.

| Bench | Figures | Tolerance | Reason |
|---|---|---|---|
| startup | bias_us, settle_us_1, settle_us_2 | 0.002 us | the settle time is interpolated between time points that lie up to today's 2 ns apart |
| offset | offset_ua | 0.005 uA | the deck's 200 ps step was chosen because it held the offset within 0.005 uA of 100 ps steps |
| ld | assert_ua, release_ua, hyst_ua | 0.01 uA | the ramp moves 0.01 uA in today's 1 us step, and each threshold is interpolated between two time points |
| all three | unsettled, within, assert_within, hyst_within | unchanged | counts and pass flags |

## How it was run

The study ran on 2026-12-23 on the circuit of commit e880f9e (its decks, netlists, layout
script and measurement code) with signoff 1.6c. design/step_decks.py writes that commit's decks twice, as
committed into build/steps/today and with the fourth argument of every tran line doubled into
build/steps/doubled. The offset deck gives no fourth argument, so ngspice uses the smaller of its
200 ps print step and a fiftieth of the span, and the doubled deck writes 400 ps out.
design/steps.toml includes signoff/henfiber_rx.toml, so the library, the layout, the corners and
the posts are those of the sign-off, and adds one bench a deck (ber_step, ld_step and so on) whose
deck is taken from the set named by the variable step. Its two rows on offset_step and ld_step
only make `--samples 3` draw samples 1 to 3, with the same seeds for both steps. The commands
ran from the project's root after `make venv layout`, with build/venv/bin first on PATH.

```
python3 design/step_decks.py --revision e880f9e --out build/steps
for step in today doubled; do
  for corner in tt ss_hot; do
    for bench in ber ber150 powerup acquire startup ber63; do
      signoff sim design/steps.toml ${bench}_step --corner $corner --samples 0 -D step=$step \
        -j 1 --out build/steps/run/$step/${bench}_${corner}_s0
    done
    for bench in offset ld; do
      for samples in 0 3; do
        signoff sim design/steps.toml ${bench}_step --corner $corner --samples $samples \
          -D step=$step -j 1 --out build/steps/run/$step/${bench}_${corner}_s$samples
      done
    done
  done
done
```

Three of these commands ran side by side on an 8-core machine, whose load average read 4 to 7
while they ran. CPU s is what tools/bench_cpu.py reads for each run, the time from the creation
of its run.log to its last write, which equals ngspice's CPU time on a machine that is not
oversubscribed. /usr/bin/time gave 1 to 4 s more user and system time for each whole command,
which is signoff's own work and the post.

## Bit-error benches

Every run gave zero errors at both steps. The eye moved by at most 0.0022 UI (ber63 at ss_hot),
and the supply current by at most 0.00006 mA. The headroom readings that ber63 prints moved by
at most 0.00001 V and 0.002 uA.

### ber

| Run | Largest step | errors | eye_ui | idd_ma | CPU s |
|---|---|---|---|---|---|
| tt | 50 ps | 0 | 0.974129 | 4.29542 | 322 |
| tt | 100 ps | 0 | 0.975645 | 4.29548 | 177 |
| ss_hot | 50 ps | 0 | 0.964122 | 3.82384 | 331 |
| ss_hot | 100 ps | 0 | 0.96613 | 3.82384 | 183 |

### ber150

| Run | Largest step | errors | eye_ui | idd_ma | CPU s |
|---|---|---|---|---|---|
| tt | 33 ps | 0 | 0.945092 | 4.03527 | 330 |
| tt | 66 ps | 0 | 0.945508 | 4.03529 | 183 |
| ss_hot | 33 ps | 0 | 0.915937 | 3.4609 | 337 |
| ss_hot | 66 ps | 0 | 0.915744 | 3.46091 | 194 |

### powerup

| Run | Largest step | errors | eye_ui | idd_ma | CPU s |
|---|---|---|---|---|---|
| tt | 50 ps | 0 | 0.971486 | 4.33057 | 353 |
| tt | 100 ps | 0 | 0.972439 | 4.33061 | 190 |
| ss_hot | 50 ps | 0 | 0.965974 | 3.88131 | 361 |
| ss_hot | 100 ps | 0 | 0.966283 | 3.88131 | 194 |

### acquire

| Run | Largest step | errors | eye_ui | idd_ma | CPU s |
|---|---|---|---|---|---|
| tt | 50 ps | 0 | 0.959735 | 4.3772 | 323 |
| tt | 100 ps | 0 | 0.960154 | 4.37724 | 173 |
| ss_hot | 50 ps | 0 | 0.927447 | 3.96876 | 323 |
| ss_hot | 100 ps | 0 | 0.926726 | 3.96877 | 179 |

### ber63

| Run | Largest step | errors | eye_ui | idd_ma | CPU s |
|---|---|---|---|---|---|
| tt | 50 ps | 0 | 0.746734 | 4.34699 | 339 |
| tt | 100 ps | 0 | 0.748526 | 4.34703 | 193 |
| ss_hot | 50 ps | 0 | 0.684269 | 3.85554 | 346 |
| ss_hot | 100 ps | 0 | 0.686425 | 3.85556 | 186 |

## Benches without an eye

startup keeps 2 ns. At 4 ns the settling time after en rises (settle_us_2) moved from 0.035 to
0.383 us at tt, and the one after the supply ramp (settle_us_1) from 0 to 0.125 us at ss_hot,
far outside 0.002 us. bias_us, the larger of the two, followed them, while the count of
unsettled runs stayed 0.

| Run | Largest step | bias_us | unsettled | settle_us_1 | settle_us_2 | CPU s |
|---|---|---|---|---|---|---|
| tt | 2 ns | 0.0348286 | 0 | 0.0145093 | 0.0348286 | 14 |
| tt | 4 ns | 0.383313 | 0 | 0.0151129 | 0.383313 | 9 |
| ss_hot | 2 ns | 0.048264 | 0 | 0 | 0.048264 | 15 |
| ss_hot | 4 ns | 0.125187 | 0 | 0.125187 | 0.0495601 | 10 |

offset keeps 200 ps. At 400 ps its offset moved by 0.008 uA at tt and 0.0125 uA at ss_hot, and
by up to 0.023 uA in the samples, against a tolerance of 0.005 uA. Its run costs about 3 s at
either step, because the operating point takes most of it.

| Run | Largest step | offset_ua | within | CPU s |
|---|---|---|---|---|
| tt | 200 ps | 0.00648091 | 1 | 4 |
| tt | 400 ps | 0.0146369 | 1 | 3 |
| ss_hot | 200 ps | -0.00396021 | 1 | 4 |
| ss_hot | 400 ps | -0.0164883 | 1 | 3 |
| tt_sample_1 | 200 ps | 0.14759 | 1 | 3 |
| tt_sample_1 | 400 ps | 0.155619 | 1 | 3 |
| tt_sample_2 | 200 ps | 0.00473878 | 1 | 3 |
| tt_sample_2 | 400 ps | 0.00808837 | 1 | 3 |
| tt_sample_3 | 200 ps | -0.0394416 | 1 | 4 |
| tt_sample_3 | 400 ps | -0.0341755 | 1 | 3 |
| ss_hot_sample_1 | 200 ps | 0.12641 | 1 | 4 |
| ss_hot_sample_1 | 400 ps | 0.149872 | 1 | 2 |
| ss_hot_sample_2 | 200 ps | -0.020707 | 1 | 3 |
| ss_hot_sample_2 | 400 ps | -0.0311998 | 1 | 3 |
| ss_hot_sample_3 | 200 ps | -0.06709 | 1 | 3 |
| ss_hot_sample_3 | 400 ps | -0.0449015 | 1 | 2 |

ld keeps 1 us. At 2 us the release threshold moved by 0.013 uA at tt, and the hysteresis of
the second sample at tt by 0.015 uA, against a tolerance of 0.01 uA.

| Run | Largest step | assert_ua | release_ua | hyst_ua | assert_within | hyst_within | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 1 us | 6.19535 | 4.51124 | 1.6841 | 1 | 1 | 6 |
| tt | 2 us | 6.18543 | 4.49805 | 1.68738 | 1 | 1 | 4 |
| ss_hot | 1 us | 6.1978 | 4.4825 | 1.7153 | 1 | 1 | 7 |
| ss_hot | 2 us | 6.1956 | 4.48 | 1.7156 | 1 | 1 | 4 |
| tt_sample_1 | 1 us | 6.2078 | 4.5425 | 1.6653 | 1 | 1 | 6 |
| tt_sample_1 | 2 us | 6.2156 | 4.54 | 1.6756 | 1 | 1 | 4 |
| tt_sample_2 | 1 us | 6.4878 | 4.81 | 1.6778 | 1 | 1 | 6 |
| tt_sample_2 | 2 us | 6.4956 | 4.80237 | 1.69323 | 1 | 1 | 4 |
| tt_sample_3 | 1 us | 6.0878 | 4.4 | 1.6878 | 1 | 1 | 7 |
| tt_sample_3 | 2 us | 6.0956 | 4.4 | 1.6956 | 1 | 1 | 4 |
| ss_hot_sample_1 | 1 us | 6.20773 | 4.5 | 1.70773 | 1 | 1 | 6 |
| ss_hot_sample_1 | 2 us | 6.2156 | 4.5 | 1.7156 | 1 | 1 | 4 |
| ss_hot_sample_2 | 1 us | 6.4578 | 4.74 | 1.7178 | 1 | 1 | 6 |
| ss_hot_sample_2 | 2 us | 6.4556 | 4.74 | 1.7156 | 1 | 1 | 4 |
| ss_hot_sample_3 | 1 us | 6.1078 | 4.38 | 1.7278 | 1 | 1 | 7 |
| ss_hot_sample_3 | 2 us | 6.1156 | 4.38 | 1.7356 | 1 | 1 | 6 |

## Benches on the changed offset loop

ber63 at 6 dB of extinction (the CI bench, 25.2 and 100.8 uA) and ber3 (3 uA average) came with
the offset loop that integrates LA2's output, after the runs above. Both were compared in the same
way on the tree of commit 6755cc3, with benches/ber63.spice at its 50 ps step for the first set
(`python3 design/step_decks.py --out build/steps`, which takes the working tree's decks, then the
same `signoff sim design/steps.toml` commands for ber3_step and ber63_step at tt and ss_hot, eight
runs side by side on 8 cores). Both take the doubled step.

| Bench, run | Largest step | errors | eye_ui | CPU s |
|---|---|---|---|---|
| ber3, tt | 50 ps | 0 | 0.9779 | 323 |
| ber3, tt | 100 ps | 0 | 0.979 | 172 |
| ber3, ss_hot | 50 ps | 0 | 0.97787 | 340 |
| ber3, ss_hot | 100 ps | 0 | 0.97818 | 180 |
| ber63, tt | 50 ps | 0 | 0.95461 | 327 |
| ber63, tt | 100 ps | 0 | 0.95573 | 180 |
| ber63, ss_hot | 50 ps | 0 | 0.90457 | 342 |
| ber63, ss_hot | 100 ps | 0 | 0.90382 | 186 |

The model bench's three transistor records (benches/model/eye.spice, eye150.spice and noisy.spice)
were compared by the model bench itself at tt and ss_hot, and doc/model.md, section CPU, holds
that table. No transistor eye moved by more than 0.002 UI, every error count stayed at 0, and the
decks take 100 ps (66 ps at 150 Mb/s). A second doubling of the model bench's decks, to 200 ps and
133 ps, moved the 100 Mb/s eye by up to 0.006 UI at four corners and was not taken (the same
section). ber63_10db, which only `make range` runs, keeps 50 ps.

## Not covered

The study was run at tt and ss_hot only. The offset row's own points (ss and ff at 1.62 V, 0 and
70 C) were not run, though ss_hot is ss at 1.62 V and 70 C. The runs of the first sections were
made on the circuit of commit e880f9e, before the offset loop moved to LA2's output, and were not
repeated on the changed loop. ber63 there is the deck of that commit, at 10 dB of extinction.
