# Transient step study

Every whole-receiver transient bench simulates the whole receiver, with the core as extracted from
its layout (its parallel fingers merged, see The merged core below) and the other blocks as
schematics. Its cost is set by the largest step, the fourth
argument of each tran line, and by the linear solver, which is Sparse 1.3 unless a deck asks for
KLU with `.option klu`. KLU breaks .noise in this ngspice, so only transient decks ask for it.
Each change below was compared with the deck before it, at the corners named, and kept only where
every printed figure held. The table gives the decks as they are now and the mean CPU seconds of
one run before and after each study, at that study's corners, with both decks run on this
machine.

| Bench | Deck of commit a2c06bd | Deck now | CPU s per run, second study | CPU s per run, third study |
|---|---|---|---|---|
| ber | 100 ps, Sparse | 150 ps, KLU | 198 and 182 | 166 and 110 |
| ber150 | 66 ps, Sparse | 132 ps, KLU | 211 and 90 | not run |
| powerup | 100 ps, Sparse | 150 ps, KLU | 230 and 169 | 171 and 125 |
| acquire | 100 ps, Sparse | 150 ps, KLU | 254 and 166 | 156 and 110 |
| ber63 | 100 ps, Sparse | 150 ps, KLU | 225 and 163 | 169 and 107 |
| ber3 | 100 ps, Sparse | 100 ps, Sparse, kept | 203 | not run |
| ld | 2 ms ramp at 10 nA/us, Sparse | 1.118 ms ramp, 10 nA/us across the thresholds only, KLU | 6.8 and 4.6 | not run |
| offset | two triangle periods, Sparse | one period, KLU | 4.6 and 3.1 | not run |
| startup | 2 ns, Sparse | 2 ns, KLU | 20.5 and 17.3 | not run |
| model, its three transistor records | a 5.64 us record from en rising and two short ones, 100, 66 and 100 ps, Sparse (doc/model.md) | 150, 99 and 150 ps, KLU | not run | 215 and 185, the whole bench |

## Criteria

A bit-error bench takes a change when its errors are unchanged and its eye moves by at most
0.005 UI at every corner compared. Every other figure that a bench prints must stay within what
its measurement resolves, in the nominal run and in each of three mismatch samples where CI runs
the bench over mismatch.

| Bench | Figures | Tolerance | Reason |
|---|---|---|---|
| bit-error benches | idd_ma | 0.001 mA | a mean over 2.54 us |
| bit-error benches | latency_ns | 0.05 ns | 0.005 UI, as the eye |
| ber63 | load_sig_vsd_min, load_ref_vsd_min, pdref_min, sink_vds_min, rs_drop_max, ctl_max, opamp_out_vsd_min | 1 mV | headroom readings, a minimum or maximum over the compared bits |
| ber63, ber3 | pedestal_avg_ua, sink_first_ua, sink_last_ua, sink_preset_ua | 0.01 uA | means over 0.15 to 2.54 us |
| startup | bias_us, settle_us_1, settle_us_2 | 0.002 us | the settle time is interpolated between time points that lie up to 2 ns apart |
| offset | offset_ua | 0.005 uA | the deck's 200 ps step was chosen because it held the offset within 0.005 uA of 100 ps steps |
| ld, step | assert_ua, release_ua, hyst_ua | 0.01 uA | the ramp moves 0.01 uA in the 1 us step, and each threshold is interpolated between two time points |
| ld, ramp | assert_ua, release_ua, hyst_ua | 0.02 uA | the new ramp against the deck of commit a2c06bd |
| all | errors, acquire_ns, unsettled, within, assert_within, hyst_within | unchanged | counts and pass flags |

## Third study: 150 ps

The four bit-error benches that failed the doubled step (ber, powerup, acquire and ber63) were
tried at a largest step of 150 ps, half way to it, and the model bench's three transistor records
at 1.5 times their step. All of them held, so ber.spice, powerup.spice, acquire.spice and
ber63.spice now run `tran 50p ... 0 150p` with KLU, and benches/model/eye.spice, eye150.spice and
noisy.spice set `let step` to 150p, 99p and 150p. The print step stays 50 ps, as in the doubled
set, and every other line of the decks is unchanged. No bench needed the fallback of 125 ps.

### How it was run

The study ran on 2026-12-23 with signoff 1.6c and ngspice-45 on the working tree of commit
db9d642, whose benches folder equals that of commit 649c4fe (`git diff 649c4fe db9d642 --
benches` is empty). The reference is the CI run of commit 649c4fe, whose bench folders hold every
printed figure of the committed decks. design/step_decks.py writes the sets step150 and step125,
the four decks with their largest step set to 150 ps and 125 ps and their own `.option klu` kept.
The committed decks were run again beside them (set today) to give CPU seconds under the same
conditions, and they reproduced every figure of the CI run to the printed digit. The model bench
was run with its three `let step` lines changed in the working tree, then as committed. The
commands ran from the project's root after `make venv layout`, with build/venv/bin first on PATH,
one after another, on an 8-core machine that other work shared (load average 0.1 to 5.3).

```
python3 design/step_decks.py --revision 649c4fe --out build/steps
for step in step150 today; do
  signoff sim design/steps.toml ber_step powerup_step acquire_step ber63_step \
    --corner tt,ss_hot,ff_cold --samples 0 -D step=$step -j 4 --out build/steps/run/$step
done
# let step = 150p, 99p and 150p in benches/model/eye.spice, eye150.spice and noisy.spice
signoff sim signoff/henfiber_rx.toml model -j 4 --out build/steps/run/model150
# the decks as committed
signoff sim signoff/henfiber_rx.toml model -j 4 --out build/steps/run/model_today
python tools/bench_cpu.py --each build/steps/run/step150    # likewise the other folders
python tools/bench_cpu.py --each /tmp/ci-run/build/signoff  # the CI run of commit 649c4fe
```

### Bit-error benches

Every error count stayed 0 and every acquire_ns unchanged. The eye moved by at most 0.0021 UI
(acquire at ff_cold), against 0.0057 to 0.0073 UI with the doubled step. latency_ns moved by at
most 0.012 ns (ber63 at ss_hot), idd_ma by at most 0.00013 mA, and the sampling phase that the post
prints beside the eye by at most 0.002 UI. ber63's headroom readings moved by at most 0.019 mV
(load_ref_vsd_min at tt) and its sink and pedestal readings by at most 0.0008 uA (sink_first_ua at
tt). Each deck accepted 32 % fewer time points (a ber run 39,665 in place of 58,349 at tt), and
its run took 27 to 36 % less CPU than the committed deck's.

In the tables "100 ps, CI" is the CI run of commit 649c4fe, and "100 ps, here" the same deck in
build/steps/run/today, whose figures equal the CI run's.

#### ber

| Run | Deck | errors | eye_ui | idd_ma | latency_ns | acquire_ns | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 100 ps, CI | 0 | 0.977487 | 4.30227 | 3.94951 | 680 | 152 |
| tt | 100 ps, here | same | same | same | same | same | 166 |
| tt | 150 ps | 0 | 0.977167 | 4.3023 | 3.94935 | 680 | 106 |
| ss_hot | 100 ps, CI | 0 | 0.974016 | 3.8312 | 4.4377 | 910 | 149 |
| ss_hot | 100 ps, here | same | same | same | same | same | 162 |
| ss_hot | 150 ps | 0 | 0.975872 | 3.83124 | 4.44876 | 910 | 111 |
| ff_cold | 100 ps, CI | 0 | 0.973302 | 4.90413 | 3.57882 | 550 | 152 |
| ff_cold | 100 ps, here | same | same | same | same | same | 171 |
| ff_cold | 150 ps | 0 | 0.971756 | 4.90424 | 3.56963 | 550 | 114 |

#### powerup

| Run | Deck | errors | eye_ui | idd_ma | latency_ns | acquire_ns | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 100 ps, CI | 0 | 0.976675 | 4.35985 | 3.9445 | 200 | 185 |
| tt | 100 ps, here | same | same | same | same | same | 178 |
| tt | 150 ps | 0 | 0.976055 | 4.35987 | 3.94673 | 200 | 118 |
| ss_hot | 100 ps, CI | 0 | 0.978574 | 3.90946 | 4.43325 | 440 | 189 |
| ss_hot | 100 ps, here | same | same | same | same | same | 167 |
| ss_hot | 150 ps | 0 | 0.979216 | 3.90949 | 4.4438 | 440 | 128 |
| ff_cold | 100 ps, CI | 0 | 0.972157 | 4.9414 | 3.57843 | 140 | 195 |
| ff_cold | 100 ps, here | same | same | same | same | same | 170 |
| ff_cold | 150 ps | 0 | 0.970702 | 4.94153 | 3.57103 | 140 | 130 |

#### acquire

| Run | Deck | errors | eye_ui | idd_ma | latency_ns | acquire_ns | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 100 ps, CI | 0 | 0.9692 | 4.38419 | 3.94164 | 290 | 168 |
| tt | 100 ps, here | same | same | same | same | same | 148 |
| tt | 150 ps | 0 | 0.968131 | 4.38421 | 3.94243 | 290 | 112 |
| ss_hot | 100 ps, CI | 0 | 0.951987 | 3.97631 | 4.42475 | 390 | 169 |
| ss_hot | 100 ps, here | same | same | same | same | same | 148 |
| ss_hot | 150 ps | 0 | 0.951638 | 3.97634 | 4.4351 | 390 | 112 |
| ff_cold | 100 ps, CI | 0 | 0.971956 | 4.94311 | 3.57755 | 150 | 172 |
| ff_cold | 100 ps, here | same | same | same | same | same | 172 |
| ff_cold | 150 ps | 0 | 0.969898 | 4.94324 | 3.56858 | 150 | 104 |

#### ber63

| Run | Deck | errors | eye_ui | idd_ma | latency_ns | acquire_ns | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 100 ps, CI | 0 | 0.954002 | 4.37822 | 3.79031 | 790 | 181 |
| tt | 100 ps, here | same | same | same | same | same | 173 |
| tt | 150 ps | 0 | 0.953975 | 4.37825 | 3.79447 | 790 | 108 |
| ss_hot | 100 ps, CI | 0 | 0.903114 | 3.88353 | 4.35359 | 1060 | 176 |
| ss_hot | 100 ps, here | same | same | same | same | same | 160 |
| ss_hot | 150 ps | 0 | 0.903918 | 3.88356 | 4.36544 | 1060 | 107 |
| ff_cold | 100 ps, CI | 0 | 0.966522 | 4.98612 | 3.42915 | 560 | 182 |
| ff_cold | 100 ps, here | same | same | same | same | same | 173 |
| ff_cold | 150 ps | 0 | 0.967805 | 4.98622 | 3.41854 | 560 | 108 |

#### ber63's headroom and sink readings

Volts, and uA for the last three rows.

| Figure | tt, 100 ps | tt, 150 ps | ss_hot, 100 ps | ss_hot, 150 ps | ff_cold, 100 ps | ff_cold, 150 ps | largest change, V or uA |
|---|---|---|---|---|---|---|---|
| load_sig_vsd_min | 0.470584 | 0.470584 | 0.266064 | 0.266065 | 0.692737 | 0.692735 | -1.7e-06 |
| load_ref_vsd_min | 0.506959 | 0.50694 | 0.31013 | 0.310122 | 0.722694 | 0.722694 | -1.9e-05 |
| pdref_min | 0.638751 | 0.638749 | 0.637989 | 0.637988 | 0.628266 | 0.628267 | -2.2e-06 |
| sink_vds_min | 0.341911 | 0.341911 | 0.308854 | 0.308854 | 0.366594 | 0.366594 | -3e-07 |
| rs_drop_max | 0.281203 | 0.281203 | 0.312327 | 0.312327 | 0.245881 | 0.245882 | -7e-07 |
| ctl_max | 1.10449 | 1.10449 | 1.14561 | 1.14561 | 1.05505 | 1.05505 | +0 |
| opamp_out_vsd_min | 0.67467 | 0.674669 | 0.45046 | 0.450461 | 0.906031 | 0.906031 | -1.2e-06 |
| pedestal_avg_ua | 13.0486 | 13.0486 | 12.6164 | 12.6164 | 13.627 | 13.627 | +0 |
| sink_first_ua | 72.2667 | 72.2659 | 66.8221 | 66.8223 | 74.8002 | 74.8007 | -0.00082 |
| sink_last_ua | 74.9438 | 74.9437 | 73.9873 | 73.9871 | 74.634 | 74.634 | -0.00016 |

### Model bench

The model bench (signoff/henfiber_rx.toml, bench `model`) runs its transistor records through
src/henfiber_model/bench.py, and each deck sets its largest step once, in a `let step` line that
the tran line takes as `$&step`. The three records took about 188 of the bench's 215 CPU-s a
corner, so the bench is step-limited. The criteria are those of doc/model.md (sections The short
record against the ber bench's window, and Solver and step): the settled 100 Mb/s record within
0.005 UI of the ber bench's window, every transistor eye within 0.005 UI of the committed step,
error counts unchanged, and the noisy record's sensed current within the bench's own 2 % of the
noise sequence.

Every transistor error count stayed 0, and every figure that comes from the model or its fit
(eye_100m_model_ui, sens_1e9_ua, z_mid_kohm and so on) was unchanged to the printed digit. The
transistor eyes moved by at most 0.0039 UI (eye_150m at tt), and eye_error_ui, the model_eye
row's figure, by at most 0.0008 UI. The settled record at 150 ps lies within 0.0028 UI of the
ber bench's window of the CI run (0.976803 against 0.974016 at ss_hot), and within 0.0009 UI of
the ber bench at 150 ps at tt, ss_hot and ff_cold. The noisy record's sensed current rose from
0.6 % to 1.2 to 1.3 % above the sequence's rms, inside the 2 % at which the bench stops, which
the doubled step had crossed at two corners. The model bench's runs of the committed decks gave
the CI run's figures exactly.

Each cell gives the CI run of commit 649c4fe, then build/steps/run/model150.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| eye_100m_transistor_ui | 0.9773, 0.9771 | 0.9756, 0.9773 | 0.9755, 0.9768 | 0.9733, 0.9719 |
| eye_150m_transistor_ui | 0.9627, 0.9666 | 0.9615, 0.9603 | 0.9628, 0.9612 | 0.9599, 0.9607 |
| eye_noisy_transistor_ui | 0.937, 0.9358 | 0.9485, 0.9487 | 0.9482, 0.9482 | 0.9252, 0.9231 |
| eye_100m_error_ui | 0.005482, 0.005277 | 0.005764, 0.007392 | 0.001853, 0.003176 | 0.005529, 0.004058 |
| eye_150m_error_ui | 0.003676, 0.007531 | 0.006253, 0.005092 | 0.002849, 0.001203 | 0.003931, 0.004722 |
| eye_noisy_error_ui | 0.007756, 0.006539 | 0.01539, 0.01556 | 0.0159, 0.01582 | 0.001524, 0.0005842 |
| eye_error_ui | 0.007756, 0.007531 | 0.01539, 0.01556 | 0.0159, 0.01582 | 0.005529, 0.004722 |
| noise_record_ua | 0.7778, 0.783 | 0.8103, 0.8157 | 0.9454, 0.9517 | 0.6615, 0.6657 |

The records took 85.8, 43.7 and 58.8 CPU-s (eye, eye150 and noisy, means over the four corners of
cpu_seconds.txt) as committed, and 69.2, 37.7 and 48.8 at 150, 99 and 150 ps. The fit's front.spice
and buffer.spice, about 27 CPU-s, do not change, so the whole bench saves 14 %.

### CPU of the whole CI

The CI run of commit 649c4fe took 186 CPU-minutes. The estimate below scales each bench's CI
figure by the ratio of its mean CPU per run here, after and before, because the CI ran on 8 busy
cores and these runs under a different load. The model's planted fault runs the same records and takes the
model's ratio.

| Bench | CPU s per run in CI (tt, ss_hot, ff_cold) | CPU s per run here, before and after | CI CPU s, before | CI CPU s, estimate after |
|---|---|---|---|---|
| ber | 152, 149, 152 | 166 and 110 | 600 | 398 |
| powerup | 185, 189, 195 | 171 and 125 | 766 | 560 |
| acquire | 168, 169, 172 | 156 and 110 | 675 | 473 |
| ber63 | 181, 176, 182 | 169 and 107 | 726 | 462 |
| model, four corners | 222, 230, 231 (and 230 at ss_cold) | 215 and 185 | 914 | 785 |
| model, fault model_pole_in_rad | 216, 231, 235 (and 214 at ss_cold) | as the model | 896 | 770 |

The saving is about 1130 CPU-s, some 19 CPU-minutes, which brings the estimate to about 167
CPU-minutes against the budget of 150.

### A lever not taken

`set ngbehavior=hs` was measured and is not used, because it saves about 0.1 s a run. Every run
under signoff prints "Compatibility modes selected: hs a", and a copy of the run.sp of offset at
ff_cold, 0 C and 1.62 V, sample 1, of the CI run of commit 649c4fe, run by hand under /tmp with the
kit's ngspice init (set ngbehavior=hsa, set ng_nomodcheck) in a .spiceinit and `rusage all` after
its tran line, gave all 322 node voltages of that CI run exactly, with 0.80 s of subcircuit and
parameter expansion. With hs in place of hsa the expansion took 0.68 s and the 322 voltages were
the same. The same copy without any compatibility mode takes 2.7 s to expand, but it also moves
the limiter's common mode by 32 mV and flips dout at the operating point, so that figure does not
describe the CI's runs.

## The merged core

Magic extracts each finger of the core's multi-finger devices as a kit device of its own, 241 in
all, and they were most of a whole-receiver run's cost: each kit device is a subcircuit with its
own model cards to set up and a BSIM4 instance to evaluate at every time point. `make extracted`
now writes the core's netlist with `signoff extract signoff/rx_core.toml rx_core`, and
tools/merge_fingers.py folds each group of fingers that share their size, gate, bulk, model and
two nets into one kit device of the finger's size with m and mult set to the count (35 devices).
ngspice multiplies every current and charge of the device by m, and the kit's subcircuit uses
mult only in its mismatch term, which then has the sigma of one device of the whole area, as the
mean of that many independent fingers would. signoff/henfiber_rx.toml and the configurations of
design/ simulate that netlist (`extracted` on the cell rx_core), and it keeps Magic's capacitors
as they are. signoff/rx_core.toml still runs its own core bench on Magic's netlist.

A first merge wrote each group as one device of the total width with nf set to the count, as the
schematic draws it, and moved the slow corner's eyes by up to 0.03 UI, because the kit's
subcircuit scales each corner's threshold shift by a factor in the w that the instance gives
(doc/failures/merged-fingers-as-nf.md).

The merged netlist was compared with the per-finger one on the decks at 150 ps: the CI run of
commit 0c4667a against the third study's per-finger runs (build/steps/run/step150 of the third
study, the same decks), at tt, ss_hot and ff_cold. In ber, powerup, acquire and ber63 every
printed figure, the ten headroom and sink readings of ber63 among them, was the same to the
printed digit, but for three latencies that moved by 0.00001 to 0.00005 ns. Over mismatch the
samples differ, since a merged group draws its threshold once, and the rows of the CI run of
commit 0c4667a against those of commit 649c4fe read:

| Row | Worst figure, per-finger (649c4fe) | Worst figure, merged (0c4667a) | Limit |
|---|---|---|---|
| offset (yield within 1 uA) | 1.00 at every condition | 1.00 at every condition | at least 0.98 |
| offset_sigma | 0.1527 uA, ff_cold at 70 C | 0.1482 uA, ff_cold at 70 C | at most 0.2 uA |
| dark_sink | 0.1841, ff_cold | 0.1906, ff_cold | at most 0.2 |
| ld_assert_mismatch, ld_hyst_mismatch | 1.00 | 1.00 | at least 0.98 |

The sigma of a sigma taken over 200 samples is about 5 % of it, so the dark_sink figure moved by
about 0.7 of that. Its margin is now 0.009.

A whole-receiver transient takes about half of its per-finger time: ber at tt took 57 CPU-s with
the merged core at 150 ps (`signoff sim signoff/henfiber_rx.toml ber --corner tt,ss_cold` on the
tree of commit 0c4667a), against 110 CPU-s per finger in the third study. The CI run of commit
0c4667a, with both changes and the controller's two benches, took 91 CPU-minutes and 19.2 minutes
wall on 8 cores, against 186 and 40.5 for commit 649c4fe. Its runs add up to 5108 CPU-s, and the
bench that costs the most per run is now ber3 (101 CPU-s a corner, 100 ps with Sparse).

## How the second study was run

The second study ran on 2026-12-23 with signoff 1.6c and ngspice-45, on the circuit of commit
a2c06bd. design/step_decks.py of commit b97a18e wrote that commit's decks
(`--revision a2c06bd`) in six sets: as committed (today), with the largest step doubled
(doubled), with `.option klu` ahead of the control block (klu), with both (doubled_klu), and for
offset alone with the transient cut to one triangle period (one_period, one_period_klu). The new
light-detect ramp is benches/ld.spice of commit b97a18e, written into build/steps/tree by the same
script from that working tree. Each command ran from the project's root after `make venv layout`,
with build/venv/bin first on PATH, at most two at a time on an 8-core machine that other work
shared (load average 2 to 6).

```
python3 design/step_decks.py --revision a2c06bd --out build/steps
python3 design/step_decks.py --out build/steps/tree
benches="ber_step ber150_step powerup_step acquire_step ber63_step ber3_step"
for step in today doubled_klu; do
  signoff sim design/steps.toml $benches --corner tt,ss_hot,ff_cold --samples 0 -D step=$step \
    -j 1 --out build/steps/run/${step}_ber
done
signoff sim design/steps.toml ber_step --corner tt,ss_hot,ff_cold --samples 0 -D step=klu \
  -j 1 --out build/steps/run/klu_ber
# likewise powerup_step acquire_step, ber63_step and ber3_step with -D step=klu
for step in today tree/today tree/klu; do
  for samples in 0 3; do
    signoff sim design/steps.toml ld_step --corner tt,ss_cold,ss_hot,ff_cold --samples $samples \
      -D step=$step -j 1 --out build/steps/run/ld_${step//\//_}_s$samples
  done
done
for step in today klu one_period one_period_klu; do
  signoff sim design/steps.toml offset_step --corner ss_cold,ff_cold --at vdd=1.62 --at temp=0,70 \
    --samples 0 -D step=$step -j 1 --out build/steps/run/offset_${step}_s0
  signoff sim design/steps.toml offset_step --corner ss_cold,ff_cold --samples 3 \
    -D step=$step -j 1 --out build/steps/run/offset_${step}_s3
done
for step in today klu; do
  signoff sim design/steps.toml startup_step --corner tt,ss_cold,ss_hot,ff_cold --samples 0 \
    -D step=$step -j 1 --out build/steps/run/startup_$step
done
```

The bit-error runs at today's step and those at the doubled step with KLU ran side by side. The
offset_step row of design/steps.toml has the offset row's own conditions (ss_cold and ff_cold, 1.62
V, 0 and 70 C), so `--samples 3` draws its samples there, and `--at` puts the nominal runs there.
CPU s is what tools/bench_cpu.py reads for each run, the time from the creation of its run.log
to its last write. On a shared machine this varies by 10 to 20 % from run to run, as the two
runs of ber at ss_hot with identical results (196 and 194 s) and the light-detect runs below show.

## Bit-error benches

The doubled step with KLU kept every error count at 0 and every headroom and sink reading of
ber63 within 0.00013 V and 0.002 uA, but it moved the eye by more than 0.005 UI at tt in ber
(0.0073), powerup (0.0061) and ber63 (0.0065), and at ff_cold in ber63 (0.0057). acquire at tt
stopped at 5.34 us with "Timestep too small" (trouble with node vdd), and ber3's sink_preset_ua
moved by 0.0166 uA at ff_cold and 0.0106 uA at ss_hot. Only ber150 held at every corner (eye
within 0.0042 UI, latency within 0.015 ns), and it takes 132 ps with KLU.

KLU alone at today's step gave the same figures as Sparse to the printed digits in ber, powerup,
acquire and ber63 (the largest change was 0.000004 UI in powerup's eye at ff_cold), so these four
take KLU at 100 ps. In ber3 it moved sink_preset_ua, the sink's mean over 0.3 to 0.45 us while
the loop leaves its preset, by 0.021 uA at ff_cold, so ber3 keeps its deck. That figure is
ungated (ber3's row counts errors), but its tolerance is the one stated above, and a wider one
would be a decision of its own.

### ber

| Run | Deck | errors | eye_ui | idd_ma | latency_ns | acquire_ns | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 100 ps | 0 | 0.976494 | 4.29937 | 3.75955 | 680 | 202 |
| tt | 200 ps, KLU | 0 | 0.969242 | 4.29946 | 3.74437 | 680 | 105 |
| tt | 100 ps, KLU | 0 | 0.976494 | 4.29937 | 3.75955 | 680 | 176 |
| ss_hot | 100 ps | 0 | 0.972787 | 3.82803 | 4.22361 | 910 | 196 |
| ss_hot | 200 ps, KLU | 0 | 0.973889 | 3.82808 | 4.24106 | 910 | 94 |
| ss_hot | 100 ps, KLU | 0 | 0.972787 | 3.82803 | 4.22361 | 910 | 194 |
| ff_cold | 100 ps | 0 | 0.97275 | 4.90111 | 3.41134 | 540 | 196 |
| ff_cold | 200 ps, KLU | 0 | 0.973333 | 4.90126 | 3.3968 | 540 | 84 |
| ff_cold | 100 ps, KLU | 0 | 0.97275 | 4.90111 | 3.41134 | 540 | 176 |

### ber150

| Run | Deck | errors | eye_ui | idd_ma | latency_ns | acquire_ns | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 66 ps | 0 | 0.954828 | 4.03959 | 3.77941 | 853.333 | 206 |
| tt | 132 ps, KLU | 0 | 0.954684 | 4.03969 | 3.7858 | 853.333 | 98 |
| ss_hot | 66 ps | 0 | 0.938251 | 3.46569 | 4.2696 | 1040 | 207 |
| ss_hot | 132 ps, KLU | 0 | 0.942439 | 3.46571 | 4.28381 | 1040 | 86 |
| ff_cold | 66 ps | 0 | 0.959823 | 4.74612 | 3.41554 | 640 | 221 |
| ff_cold | 132 ps, KLU | 0 | 0.962899 | 4.74636 | 3.41142 | 640 | 85 |

### powerup

| Run | Deck | errors | eye_ui | idd_ma | latency_ns | acquire_ns | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 100 ps | 0 | 0.975913 | 4.35695 | 3.75523 | 200 | 214 |
| tt | 200 ps, KLU | 0 | 0.969863 | 4.35703 | 3.74766 | 200 | 96 |
| tt | 100 ps, KLU | 0 | 0.975913 | 4.35695 | 3.75523 | 200 | 176 |
| ss_hot | 100 ps | 0 | 0.977821 | 3.90627 | 4.218 | 440 | 249 |
| ss_hot | 200 ps, KLU | 0 | 0.976945 | 3.90632 | 4.23783 | 440 | 91 |
| ss_hot | 100 ps, KLU | 0 | 0.977821 | 3.90627 | 4.218 | 440 | 165 |
| ff_cold | 100 ps | 0 | 0.970325 | 4.93836 | 3.40951 | 140 | 226 |
| ff_cold | 200 ps, KLU | 0 | 0.968423 | 4.93851 | 3.39824 | 140 | 100 |
| ff_cold | 100 ps, KLU | 0 | 0.970321 | 4.93836 | 3.40951 | 140 | 164 |

### acquire

| Run | Deck | errors | eye_ui | idd_ma | latency_ns | acquire_ns | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 100 ps | 0 | 0.96737 | 4.3813 | 3.75181 | 290 | 272 |
| tt | 200 ps, KLU | stopped at 5.34 us | | | | | 75 |
| tt | 100 ps, KLU | 0 | 0.96737 | 4.3813 | 3.75181 | 290 | 169 |
| ss_hot | 100 ps | 0 | 0.949714 | 3.97313 | 4.20964 | 390 | 262 |
| ss_hot | 200 ps, KLU | 0 | 0.952178 | 3.97318 | 4.22626 | 390 | 87 |
| ss_hot | 100 ps, KLU | 0 | 0.949714 | 3.97313 | 4.20964 | 390 | 170 |
| ff_cold | 100 ps | 0 | 0.970894 | 4.9401 | 3.40838 | 170 | 229 |
| ff_cold | 200 ps, KLU | 0 | 0.967516 | 4.94024 | 3.39666 | 170 | 86 |
| ff_cold | 100 ps, KLU | 0 | 0.970894 | 4.9401 | 3.40838 | 170 | 159 |

### ber63

KLU alone left the ten headroom and sink readings unchanged to the printed digits. The doubled
step moved them by at most 0.000126 V (load_ref_vsd_min at ff_cold) and 0.0019 uA
(sink_first_ua at ss_hot).

| Run | Deck | errors | eye_ui | idd_ma | latency_ns | acquire_ns | sink_vds_min | sink_first_ua | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 100 ps | 0 | 0.955734 | 4.37523 | 3.63004 | 790 | 0.342453 | 72.1911 | 236 |
| tt | 200 ps, KLU | 0 | 0.949206 | 4.3753 | 3.63322 | 790 | 0.342454 | 72.1909 | 115 |
| tt | 100 ps, KLU | 0 | 0.955734 | 4.37523 | 3.63004 | 790 | 0.342453 | 72.1911 | 153 |
| ss_hot | 100 ps | 0 | 0.903822 | 3.88043 | 4.17045 | 1060 | 0.309545 | 66.7203 | 221 |
| ss_hot | 200 ps, KLU | 0 | 0.905899 | 3.88049 | 4.19645 | 1060 | 0.309547 | 66.7184 | 103 |
| ss_hot | 100 ps, KLU | 0 | 0.903822 | 3.88043 | 4.17045 | 1060 | 0.309545 | 66.7203 | 158 |
| ff_cold | 100 ps | 0 | 0.970164 | 4.98281 | 3.28436 | 560 | 0.367076 | 74.7512 | 217 |
| ff_cold | 200 ps, KLU | 0 | 0.964485 | 4.98292 | 3.26368 | 560 | 0.367075 | 74.7515 | 105 |
| ff_cold | 100 ps, KLU | 0 | 0.970164 | 4.98281 | 3.28436 | 560 | 0.367076 | 74.7512 | 177 |

### ber3

| Run | Deck | errors | eye_ui | idd_ma | latency_ns | sink_preset_ua | sink_first_ua | sink_last_ua | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 100 ps | 0 | 0.979004 | 4.28807 | 3.88567 | 24.1198 | 16.3271 | 16.2489 | 200 |
| tt | 200 ps, KLU | 0 | 0.98115 | 4.28815 | 3.87205 | 24.1155 | 16.3271 | 16.2489 | 96 |
| tt | 100 ps, KLU | 0 | 0.979004 | 4.28807 | 3.88567 | 24.1198 | 16.3271 | 16.2489 | 168 |
| ss_hot | 100 ps | 0 | 0.978183 | 3.81823 | 4.36095 | 18.1787 | 16.0807 | 15.8745 | 204 |
| ss_hot | 200 ps, KLU | 0 | 0.978493 | 3.81828 | 4.36773 | 18.1681 | 16.0807 | 15.8745 | 100 |
| ss_hot | 100 ps, KLU | 0 | 0.978183 | 3.81823 | 4.36095 | 18.1787 | 16.0807 | 15.8745 | 160 |
| ff_cold | 100 ps | 0 | 0.976971 | 4.88959 | 3.52584 | 30.1705 | 16.7877 | 16.7659 | 206 |
| ff_cold | 200 ps, KLU | 0 | 0.974837 | 4.88972 | 3.48425 | 30.1539 | 16.7877 | 16.766 | 109 |
| ff_cold | 100 ps, KLU | 0 | 0.976971 | 4.88959 | 3.52584 | 30.1493 | 16.7877 | 16.7659 | 176 |

acquire_ns was 770, 1010 and 630 at tt, ss_hot and ff_cold in every ber3 run.

## Light detect

The ramp of benches/ld.spice still runs from 0 to 10 uA and back at a 1 us largest step, but at
10 nA/us only where a threshold that matters can lie: from 3.5 to 8.1 uA on the way up, which
holds every assert inside the 4 to 8 uA window, and from 7.5 to 1.9 uA on the way down, which
holds the release of every such assert with a hysteresis from 1 to 2 uA. Elsewhere it runs at
100 nA/us. The taps lag the light by about 3 us, 0.03 uA at the slow rate and 0.3 uA at the fast
one, so each slow stretch begins 0.5 uA (50 us, 16 time constants) ahead of the first threshold
it is for, and the excess lag has died away by then. An assert below 3.5 uA is read at most
0.3 uA high and still falls below 4 uA, and one above 8.1 uA reads high too, so the pass flags
stay correct outside the slow stretches. The run has 1153 time points in place of 2018.

The post (henfiber_meas thresholds) interpolates each crossing between the two rows on either
side of it and needs only a rising then falling current, so it reads the new ramp unchanged.
tests/test_meas_cli.py runs it on the deck's own ramp, with ld switching in the slow and in the
fast stretches.

Against the 2 ms ramp of commit a2c06bd the new ramp moved no threshold by more than 0.0127 uA
(hyst_ua in a nominal run), on Sparse and with KLU alike, and every assert_within and hyst_within stayed
1. The deck takes the new ramp with KLU.

| Run | Deck | assert_ua | release_ua | hyst_ua | CPU s |
|---|---|---|---|---|---|
| tt | 2 ms ramp | 6.1878 | 4.5125 | 1.6753 | 8 |
| tt | new ramp, KLU | 6.19 | 4.50203 | 1.68797 | 5 |
| ss_cold | 2 ms ramp | 6.1678 | 4.47 | 1.6978 | 6 |
| ss_cold | new ramp, KLU | 6.17 | 4.46932 | 1.70068 | 5 |
| ss_hot | 2 ms ramp | 6.1978 | 4.48 | 1.7178 | 7 |
| ss_hot | new ramp, KLU | 6.2 | 4.47499 | 1.72501 | 5 |
| ff_cold | 2 ms ramp | 6.1978 | 4.54053 | 1.65727 | 8 |
| ff_cold | new ramp, KLU | 6.2 | 4.54045 | 1.65955 | 4 |
| tt_sample_1 | 2 ms ramp | 6.2078 | 4.54492 | 1.66288 | 7 |
| tt_sample_1 | new ramp, KLU | 6.21 | 4.54 | 1.67 | 4 |
| tt_sample_2 | 2 ms ramp | 6.4878 | 4.81 | 1.6778 | 6 |
| tt_sample_2 | new ramp, KLU | 6.4875 | 4.80613 | 1.68137 | 4 |
| tt_sample_3 | 2 ms ramp | 6.0878 | 4.4 | 1.6878 | 6 |
| tt_sample_3 | new ramp, KLU | 6.09186 | 4.4 | 1.69186 | 4 |
| ss_cold_sample_1 | 2 ms ramp | 6.1678 | 4.48389 | 1.68391 | 6 |
| ss_cold_sample_1 | new ramp, KLU | 6.17 | 4.48892 | 1.68108 | 5 |
| ss_cold_sample_2 | 2 ms ramp | 6.4478 | 4.76 | 1.6878 | 6 |
| ss_cold_sample_2 | new ramp, KLU | 6.45 | 4.76 | 1.69 | 4 |
| ss_cold_sample_3 | 2 ms ramp | 6.0578 | 4.36 | 1.6978 | 6 |
| ss_cold_sample_3 | new ramp, KLU | 6.05993 | 4.36 | 1.69993 | 5 |
| ss_hot_sample_1 | 2 ms ramp | 6.2121 | 4.5 | 1.7121 | 8 |
| ss_hot_sample_1 | new ramp, KLU | 6.21 | 4.49514 | 1.71486 | 6 |
| ss_hot_sample_2 | 2 ms ramp | 6.4578 | 4.74 | 1.7178 | 6 |
| ss_hot_sample_2 | new ramp, KLU | 6.46 | 4.73905 | 1.72095 | 5 |
| ss_hot_sample_3 | 2 ms ramp | 6.1078 | 4.38 | 1.7278 | 6 |
| ss_hot_sample_3 | new ramp, KLU | 6.11 | 4.38 | 1.73 | 4 |
| ff_cold_sample_1 | 2 ms ramp | 6.2378 | 4.59 | 1.6478 | 7 |
| ff_cold_sample_1 | new ramp, KLU | 6.23 | 4.59 | 1.64 | 4 |
| ff_cold_sample_2 | 2 ms ramp | 6.5378 | 4.88 | 1.6578 | 7 |
| ff_cold_sample_2 | new ramp, KLU | 6.54 | 4.88162 | 1.65838 | 4 |
| ff_cold_sample_3 | 2 ms ramp | 6.0878 | 4.4325 | 1.6553 | 7 |
| ff_cold_sample_3 | new ramp, KLU | 6.09 | 4.43 | 1.66 | 4 |

The sixteen runs took 108 CPU-s on the 2 ms ramp, 100 on the new ramp and 74 on the new ramp
with KLU. The log times of such short runs scatter, so the two ramps were also run once at tt
and for three samples at ff_cold with `rusage all` after the tran line (build/steps/rusage_today
and rusage_tree_today, the same decks with that line added). ngspice's own elapsed time fell from
8.9 to 4.6 s at tt and from 7.7 s on average to 5.6 s for the samples, of which the transient
was 7.1 to 2.9 s and 5.3 to 3.6 s, and the subcircuit and parameter expansion 0.6 to 0.9 s in
every run.

## Offset

With KLU the offset of the two-period deck moved by at most 0.0000001 uA. One period in place of
two moved it by at most 0.0017 uA in the nominal runs and 0.0047 uA in the samples (ff_cold,
0 C, sample 3), always towards more negative values, and within 0.005 uA, so the deck takes one
period with KLU. The run ends at 62.5 ns, and the post, which takes every whole period after the
first peak at 12.5 ns, is unchanged. All 32 runs gave within = 1.

| Run | Deck | offset_ua | CPU s |
|---|---|---|---|
| ss_cold_temp_0.0_vdd_1.62 | two periods | -0.0375001 | 4 |
| ss_cold_temp_0.0_vdd_1.62 | one period, KLU | -0.0379027 | 4 |
| ss_cold_temp_70.0_vdd_1.62 | two periods | -0.033331 | 4 |
| ss_cold_temp_70.0_vdd_1.62 | one period, KLU | -0.0350349 | 3 |
| ff_cold_temp_0.0_vdd_1.62 | two periods | -0.030666 | 6 |
| ff_cold_temp_0.0_vdd_1.62 | one period, KLU | -0.0316457 | 3 |
| ff_cold_temp_70.0_vdd_1.62 | two periods | -0.0306237 | 7 |
| ff_cold_temp_70.0_vdd_1.62 | one period, KLU | -0.0320604 | 3 |
| ss_cold_temp_0_vdd_1.62_sample_1 | two periods | -0.0939797 | 5 |
| ss_cold_temp_0_vdd_1.62_sample_1 | one period, KLU | -0.0955893 | 2 |
| ss_cold_temp_0_vdd_1.62_sample_2 | two periods | -0.0974506 | 5 |
| ss_cold_temp_0_vdd_1.62_sample_2 | one period, KLU | -0.0990455 | 3 |
| ss_cold_temp_0_vdd_1.62_sample_3 | two periods | -0.254016 | 4 |
| ss_cold_temp_0_vdd_1.62_sample_3 | one period, KLU | -0.255268 | 4 |
| ss_cold_temp_70_vdd_1.62_sample_1 | two periods | -0.09579 | 4 |
| ss_cold_temp_70_vdd_1.62_sample_1 | one period, KLU | -0.0988292 | 4 |
| ss_cold_temp_70_vdd_1.62_sample_2 | two periods | -0.0747247 | 4 |
| ss_cold_temp_70_vdd_1.62_sample_2 | one period, KLU | -0.0771096 | 2 |
| ss_cold_temp_70_vdd_1.62_sample_3 | two periods | -0.243203 | 4 |
| ss_cold_temp_70_vdd_1.62_sample_3 | one period, KLU | -0.245339 | 4 |
| ff_cold_temp_0_vdd_1.62_sample_1 | two periods | -0.112647 | 4 |
| ff_cold_temp_0_vdd_1.62_sample_1 | one period, KLU | -0.114915 | 3 |
| ff_cold_temp_0_vdd_1.62_sample_2 | two periods | -0.0618593 | 5 |
| ff_cold_temp_0_vdd_1.62_sample_2 | one period, KLU | -0.0636837 | 2 |
| ff_cold_temp_0_vdd_1.62_sample_3 | two periods | -0.278858 | 6 |
| ff_cold_temp_0_vdd_1.62_sample_3 | one period, KLU | -0.283514 | 3 |
| ff_cold_temp_70_vdd_1.62_sample_1 | two periods | -0.133208 | 4 |
| ff_cold_temp_70_vdd_1.62_sample_1 | one period, KLU | -0.137612 | 2 |
| ff_cold_temp_70_vdd_1.62_sample_2 | two periods | -0.0282114 | 4 |
| ff_cold_temp_70_vdd_1.62_sample_2 | one period, KLU | -0.0300782 | 3 |
| ff_cold_temp_70_vdd_1.62_sample_3 | two periods | -0.279984 | 4 |
| ff_cold_temp_70_vdd_1.62_sample_3 | one period, KLU | -0.283808 | 3 |

The sixteen runs of each deck took 74 CPU-s with two periods on Sparse, 59 with two periods on
KLU, 65 with one period on Sparse and 49 with one period on KLU.

## Startup

KLU moved the settle times by at most 0.0000003 us, and unsettled stayed 0, so startup takes
KLU. Its largest step stays 2 ns (the first study).

| Run | Solver | bias_us | unsettled | settle_us_1 | settle_us_2 | CPU s |
|---|---|---|---|---|---|---|
| tt | Sparse | 0.034659 | 0 | 0.00294034 | 0.034659 | 19 |
| tt | KLU | 0.034659 | 0 | 0.00294034 | 0.034659 | 20 |
| ss_cold | Sparse | 0.226211 | 0 | 0.226211 | 0.0467183 | 18 |
| ss_cold | KLU | 0.226211 | 0 | 0.226211 | 0.046718 | 19 |
| ss_hot | Sparse | 0.0568756 | 0 | 0.0568756 | 0.0473563 | 21 |
| ss_hot | KLU | 0.0568756 | 0 | 0.0568756 | 0.0473563 | 16 |
| ff_cold | Sparse | 0.027146 | 0 | 0.00590041 | 0.027146 | 24 |
| ff_cold | KLU | 0.027146 | 0 | 0.00590039 | 0.027146 | 15 |

## CPU of the whole CI

The last whole CI took 245 CPU-minutes (14700 CPU-s) on 8 cores. The estimate below takes, for
each bit-error bench, its four corners in CI times its mean CPU per run at the three corners of
this study. For ld and offset, whose CI figures are known, it scales the CI figure by the ratio
of this study's sixteen runs after and before. The model bench and its planted fault were not
run here and keep their CI figures. Everything else (the dark, noise, loop, TIA, op-amp,
light-detect loop and startup benches, and signoff/rx_core.toml) is what remains of the 14700
CPU-s, 767 CPU-s. Startup takes about 16 % less with KLU there, some 25 CPU-s over its eight runs
(its row and the start-up fault).

| Bench | Runs in CI | CPU s per run, before and after (ld and offset scaled as in CI) | CI CPU s, before | CI CPU s, estimate after |
|---|---|---|---|---|
| ber | 4 | 198 and 182 | 791 | 729 |
| ber150 | 4 | 211 and 90 | 846 | 358 |
| powerup | 4 | 230 and 169 | 920 | 674 |
| acquire | 4 | 254 and 166 | 1017 | 664 |
| ber63 | 4 | 225 and 163 | 898 | 652 |
| ber3 | 4 | 203, kept | 813 | 813 |
| ld | 404 | 7.0 and 4.8 | 2816 | 1929 |
| offset | 800 | 3.4 and 2.2 | 2702 | 1789 |
| model | 4 | not run here | 1464 | 1464 |
| model's planted fault | 4 | not run here | 1666 | 1666 |
| everything else | | | 767 | 767 |
| whole CI | | | 14700 | 11505 |

The estimate is 11505 CPU-s, 192 CPU-minutes, against the limit of 150. The four bit-error
benches that failed the doubled step keep 100 ps and gain only KLU's 8 to 35 %, and the model
bench with its fault (3130 CPU-s) is now the largest single item. The per-bench figures of the
last CI name a range of 740 to 1004 CPU-s for the six bit-error benches, not each one's. With
all six at the low end of that range, everything else would be 1612 CPU-s, and the estimate 206
CPU-minutes.

## Earlier comparisons

The first study doubled the largest step of each bench once before, at tt and ss_hot, on the
circuit of commit e880f9e, and the decks of commit a2c06bd came out of it.

### How the first study was run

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

### Bit-error benches

Every run gave zero errors at both steps. The eye moved by at most 0.0022 UI (ber63 at ss_hot),
and the supply current by at most 0.00006 mA. The headroom readings that ber63 prints moved by
at most 0.00001 V and 0.002 uA.

#### ber

| Run | Largest step | errors | eye_ui | idd_ma | CPU s |
|---|---|---|---|---|---|
| tt | 50 ps | 0 | 0.974129 | 4.29542 | 322 |
| tt | 100 ps | 0 | 0.975645 | 4.29548 | 177 |
| ss_hot | 50 ps | 0 | 0.964122 | 3.82384 | 331 |
| ss_hot | 100 ps | 0 | 0.96613 | 3.82384 | 183 |

#### ber150

| Run | Largest step | errors | eye_ui | idd_ma | CPU s |
|---|---|---|---|---|---|
| tt | 33 ps | 0 | 0.945092 | 4.03527 | 330 |
| tt | 66 ps | 0 | 0.945508 | 4.03529 | 183 |
| ss_hot | 33 ps | 0 | 0.915937 | 3.4609 | 337 |
| ss_hot | 66 ps | 0 | 0.915744 | 3.46091 | 194 |

#### powerup

| Run | Largest step | errors | eye_ui | idd_ma | CPU s |
|---|---|---|---|---|---|
| tt | 50 ps | 0 | 0.971486 | 4.33057 | 353 |
| tt | 100 ps | 0 | 0.972439 | 4.33061 | 190 |
| ss_hot | 50 ps | 0 | 0.965974 | 3.88131 | 361 |
| ss_hot | 100 ps | 0 | 0.966283 | 3.88131 | 194 |

#### acquire

| Run | Largest step | errors | eye_ui | idd_ma | CPU s |
|---|---|---|---|---|---|
| tt | 50 ps | 0 | 0.959735 | 4.3772 | 323 |
| tt | 100 ps | 0 | 0.960154 | 4.37724 | 173 |
| ss_hot | 50 ps | 0 | 0.927447 | 3.96876 | 323 |
| ss_hot | 100 ps | 0 | 0.926726 | 3.96877 | 179 |

#### ber63

| Run | Largest step | errors | eye_ui | idd_ma | CPU s |
|---|---|---|---|---|---|
| tt | 50 ps | 0 | 0.746734 | 4.34699 | 339 |
| tt | 100 ps | 0 | 0.748526 | 4.34703 | 193 |
| ss_hot | 50 ps | 0 | 0.684269 | 3.85554 | 346 |
| ss_hot | 100 ps | 0 | 0.686425 | 3.85556 | 186 |

### Benches without an eye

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

### Benches on the changed offset loop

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

## The sleep mode

The sleep mode put the controller under d_cosim into the whole-receiver transients, and three
decks changed their solver or step on the evidence below.

### KLU and the running clock

With the clock running, KLU stopped ber at tt and ff_cold, ber150 at ss_hot and wake at tt and
ss_cold with "timestep too small" (doc/failures/klu-with-running-clock.md). Those three decks run
on Sparse. ber63, powerup, acquire, ber3, startup and ld kept their solver, since they ran
through at every corner.

### wake at 300 ps

The wake deck at its first step of 150 ps (the CI run of commit 72c884f) against the same deck at
300 ps (`signoff sim design/ldfalse.toml wake_step300` on the working tree of commit 72c884f):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| sleep_ua, 150 ps | 86.115 | 61.299 | 72.410 | 110.057 |
| sleep_ua, 300 ps | 86.102 | 61.298 | 72.413 | 110.090 |
| wake_ns, 150 ps | 1625.9 | 1703.9 | 2003.8 | 1440.0 |
| wake_ns, 300 ps | 1626.0 | 1704.1 | 2004.0 | 1439.9 |
| valid_asleep_ns, 150 ps | 0.0415 | 0.0624 | 0.0551 | 0.0264 |
| valid_asleep_ns, 300 ps | 0.0413 | 0.0600 | 0.0547 | 0.0267 |
| eye_ui (no row), 150 ps | 0.9688 | 0.9593 | 0.9374 | 0.9715 |
| eye_ui (no row), 300 ps | 0.9678 | 0.9608 | 0.9383 | 0.9722 |

errors, dout_edges_asleep and valid_low_bits were 0 in both. The largest move of a row's figure
is 0.033 uA of sleep current, and the eye, which no row reads here, moved by at most 0.0015 UI.
The four runs took 569 s against 949 s, both read from the logs of a busy machine.

The CI run of commit 45f0d20 (wake at 300 ps) took 152.5 CPU-minutes, over the 150 of the budget,
so the wake deck went on to 450 ps (`signoff sim design/ldfalse.toml wake_step450` on the working
tree of commit 45f0d20):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| sleep_ua, 450 ps | 86.121 | 61.299 | 72.427 | 110.040 |
| wake_ns, 450 ps | 1626.0 | 1704.1 | 2003.7 | 1439.8 |
| valid_asleep_ns, 450 ps | 0.0396 | 0.0622 | 0.0547 | 0.0269 |
| eye_ui (no row), 450 ps | 0.9695 | 0.9618 | 0.9366 | 0.9696 |

errors, dout_edges_asleep and valid_low_bits stayed 0. Against 150 ps, sleep_ua moved by at most
0.05 uA and wake_ns by 0.2 ns. The four runs took 510 s against 621 s in that CI run.

### startup over 3 us with the clock held

The startup deck holds three receivers in one transient (the controller's Icarus allows one
analysis a run), and it cost 201 CPU-s and its planted fault 167 in the CI run of commit
45f0d20. The controller acts there only through its power-on reset and en, which need no clock,
and the slowest run settles 1.2 us after the start. The same deck over 3 us with the clock held
low (`signoff sim design/ldfalse.toml startup_3u_low` on the working tree of commit 45f0d20) gave
bias_us of 0.4132, 0.70547, 0.13952 and 0.31804 us at tt, ss_cold, ss_hot and ff_cold, against
0.41310, 0.70546, 0.13997 and 0.31800 in the CI run, no unsettled run, and the op-amp tail's
least V_DS within 0.6 mV, in 110 CPU-s for the four runs.

### Decks that were tried and not taken

The ld ramp at 4 us moved the hysteresis by up to 0.06 uA and was not taken. ber3, ber150 and
ber63 with KLU and the clock held low stopped with "timestep too small" at two corners each, so
ber3 and ber150 stay on Sparse, and ber63 keeps KLU with the clock running, with which it ran
through at every corner.

### ld at 2 us

The ld bench's ramp at 1 us steps (the CI run of commit 72c884f, with the controller built with
a dwell of 8 clocks) against 2 us steps with the same build (`signoff sim design/ldfalse.toml
ld_step2` on the working tree of commit 72c884f):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| assert_ua, 1 us | 6.0864 | 6.0664 | 6.1164 | 6.0964 |
| assert_ua, 2 us | 6.0927 | 6.0728 | 6.1128 | 6.0928 |
| release_ua, 1 us | 4.5736 | 4.5276 | 4.5584 | 4.6134 |
| release_ua, 2 us | 4.5844 | 4.5195 | 4.5593 | 4.6240 |
| hyst_ua, 1 us | 1.5128 | 1.5388 | 1.5580 | 1.4830 |
| hyst_ua, 2 us | 1.5083 | 1.5533 | 1.5536 | 1.4688 |

The largest move is 0.0145 uA of hysteresis, against a row limit 0.47 uA away and the ramp's own
resolution of 0.02 uA at 2 us. A run took about 6.5 CPU-s against 7.7. The bench then moved to a
build with a dwell of 4 clocks and 8 clock cycles in place of 8 and 12, which changes only how
the receiver gets to sleep before the ramp.

## Not covered

The second study ran at tt, ss_hot and ff_cold for the bit-error benches, not at ss_cold, and
the doubled step without KLU was not run, so whether the eye moved with the step or with the
solver there is not separated. KLU alone moved no bit-error figure except ber3's sink_preset_ua,
so the step is the likely cause. acquire's stop at tt with the doubled step and KLU was not
followed further. Only three mismatch samples of ld and offset were compared, and the worst
offset change of one period (0.0047 uA) sits close to its 0.005 uA tolerance. The third study
ran the bit-error benches at tt, ss_hot and ff_cold only, and drew no mismatch sample, as CI runs
them without. model_noise's benches/model/noise_record.spice keeps 100 ps, because the third study
did not run it.
The sleep mode's comparisons ran the nominal decks at the four corners and drew no mismatch
sample, though the ld bench's mismatch rows run on the same step.
