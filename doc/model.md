# Link model

The link model predicts the receiver's horizontal eye at dout and its bit error rate against
average photocurrent, from parameters that the model bench measures on the transistors at the
same corner. It lives in src/henfiber_model (numpy and scipy), one effect a function in
src/henfiber_model/link.py, and runs under signoff as two command benches of
signoff/henfiber_rx.toml: `model`, which fits the parameters and holds the model's eye against
three transistor records, and `model_noise`, which holds the model's noise against a fourth.

## The chain

We treat the path from the light to the limiter's differential output (lap - lan) as linear and
time-invariant about the 10 uA operating point:

    H(f) = P(f) * Z(f)
    P(f) = 1 / (1 + j f / f_pd)                                    photodiode_pole
    Z(f) = Z_mid * HP(f) * LP(f)                                   front_end
    HP(f) = (j f / f_L) / (1 + j f / f_L)                          loop_highpass
    LP(f) = 1 / ((1 + j f / (f_n Q) - (f / f_n)^2) (1 + j f / f_p)^2)   front_end_lowpass

The pattern is one period of PRBS7 (127 bits) at 100 Mb/s with the bench's 0.5 ns optical
edges and levels of 2 I_avg / 11 and 20 I_avg / 11 (10 dB extinction). Its periodic steady-state
response through H is taken by FFT (`limiter_waveform`), so intersymbol interference from the
band limit and baseline wander from the loop's high-pass come out of the same waveform. Two
functions give each effect alone: `isi_ratio` reads the cursors of one bit through P * LP, and
`highpass_droop` gives the share of a step that a first-order high-pass loses over a run of N
equal bits, 1 - exp(-2 pi f_L N T). PRBS7's longest run is 7 bits, which loses 6 to 11 % at
the locked corners.

The output buffer is a slicer at the residual offset followed by one delay for a rising dout and
another for a falling one (`buffer_edges`). The eye is 1 UI less the spread of dout's crossing
phases about their circular mean (`horizontal_eye`), which is how henfiber_meas measures the
transistors' eye, so the two figures compare like with like.

For the error rate we sample the limiter waveform at its own eye centre, scale the samples with
the optical modulation amplitude (OMA = 2 I_avg (r - 1)/(r + 1), r = 10), refer them to the input
through Z_mid, and average the Gaussian tail over the pattern's bits:

    BER = mean over bits k of Q(s_k (x_k - I_os) / sigma),  s_k = +1 for a one, -1 for a zero
    sigma^2 = (v_n / Z_mid)^2 + 2 q I_avg B_n

where v_n is the limiter's output noise and B_n the channel's noise bandwidth. The photocurrent
at BER = 1e-9 (sens_1e9_ua) is found by root search from 0.05 to 200 uA.

## Parameters and where they come from

The model bench (src/henfiber_model/bench.py) fits the parameters on two runs of its own in its
run folder, on the netlist that signoff supplies (the core as extracted, the other blocks as
schematics), and writes the fitted values to model.params there.

| Parameter | Run | How |
|---|---|---|
| f_pd | benches/model/front.spice, AC from the light input and from the photodiode's terminal | single pole fitted to their ratio |
| Z_mid, f_L, f_n, Q, f_p | the same deck, AC from the photodiode's terminal to lap - lan, loop closed at 10 uA | complex least-squares fit from f_L/20 to 5 times the upper -3 dB point |
| v_n | the same deck, .noise at lap - lan | rms of the density from 1 kHz to 2 GHz |
| offset | the same deck's operating point, and benches/model/buffer.spice, a DC sweep of rx_obuf at the limiter's common-mode level | buffer threshold less the limiter's settled differential output |
| rise and fall delays | benches/model/buffer.spice, rx_obuf with its real bias and load, driven by the limiter waveform that the model predicts for the first 33 bits | mean delay from the input's crossing of the threshold to dout's crossing of vdd/2, for each direction |

## Comparisons with the transistors

After the fit, the bench runs three transistor records of its own and holds the model's eye
against each of them. Every transistor eye is measured by measure_ber of henfiber_meas with the
arguments of the ber bench's post in signoff/henfiber_rx.toml (the ber150 bench's for 150 Mb/s),
which the bench reads from that file when it runs, so the model is judged on the figure that the
eye row measures. For each comparison the bench prints the model's eye (`*_model_ui`), the
transistors' eye (`*_transistor_ui`) and the magnitude of their difference (`*_error_ui`).
eye_error_ui, the figure of the model_eye row, is the largest of the three errors.

| Comparison | Transistor record | Bits compared | Model |
|---|---|---|---|
| eye_100m | benches/model/eye.spice, PRBS7 at 100 Mb/s and 10 uA, started settled at the average, 3.3 us | 200 to 326 | the same record, from rest |
| eye_150m | benches/model/eye150.spice, PRBS7 at 150 Mb/s and 10 uA, started settled at the average, 1.12 us | 30 to 156 | the same record, from rest |
| eye_noisy | benches/model/noisy.spice, PRBS7 at 100 Mb/s and 3 uA, started settled, with the receiver's input-referred noise injected at pd, 1.6 us | 30 to 156 | the same record with the same noise, from rest |

The transient decks set their largest step once, in a `let step` line at the top of the control
block (150 ps in eye.spice and noisy.spice, 99 ps in eye150.spice), and ask for KLU
(`.option klu`). The .noise of front.spice stays on ngspice's default solver, because KLU breaks
.noise.

### 100 Mb/s

The eye row measures bits 300 to 553 of the ber bench's 5.64 us record from en rising. The model
bench runs a shorter record that starts at the 10 uA operating point, as the two records below do,
and measures bits 200 to 326, one whole period of the pattern. The model's own eye on the same
record (record_eye, described under 150 Mb/s) is compared with it, and the periodic eye is printed
beside it as eye_100m_ui.

The window is late in the record because the loop leaves its operating point slowly. Earlier
windows of a settled record gave smaller eyes than the ber bench's window: bits 30 to 156 by 0.003
to 0.011 UI, and bits 60 to 186 by up to 0.0052 UI (at ss_cold). Bits 200 to 326 are within
0.003 UI of the ber bench's window at every corner (section CPU).

### 150 Mb/s

The model predicts the eye at 150 Mb/s (UI 6.666667 ns) with the parameters fitted at 100 Mb/s, and
prints it as eye_150m_ui. A whole ber150 window would add 3.76 us of transient, so the transistors
run a shorter record that starts at the 10 uA operating point (the pattern opens with a one, and a
second source takes 8.2 uA off it for the first nanosecond). The records at 100 Mb/s and at 3 uA
start the same way. Bits 30 to 156 are one whole period of the pattern that begins 200 ns in, long after
the front end's poles (a few nanoseconds) have settled. The offset loop is another matter. Its time
constant, 1/(2 pi f_L), is 0.8 us at tt and 1.1 us at ss_hot, so over these bits the loop is still
moving from its operating point towards the pattern's periodic state. The model is therefore run on
the same record (record_eye): the pattern's deviation from the average, zero before t = 0, goes
through the channel from rest, padded with twenty loop time constants of zeros so that the
high-pass's tail does not wrap round. The model's dout is then measured with the same measure_ber
call. The gap between eye_150m_ui and eye_150m_model_ui is the loop's settling inside the record as
the model sees it.

### 3 uA with the receiver's own noise

The transient of the receiver is noiseless, so the two comparisons above cover deterministic
jitter only. In the third record a seeded noise current carries the receiver's input-referred
noise into the transient, and the model sees the same samples.

The noise is drawn once a run from numpy's default_rng(1): white Gaussian samples 1 ns apart,
shaped in frequency to the input-referred density of the front end's .noise at the corner
(inoise_spectrum of benches/model/front.spice, taken at 10 uA) up to 500 MHz, with no DC. The
source interpolates linearly between samples, which filters them by sinc^2, so each frequency bin
is raised by 1/sinc^2 to hold the density up to 500 MHz (noise_sequence). The samples go to
noise.spice in the run folder as a PWL voltage source whose volts are amperes. It starts from 0 at
t = 0 and puts its points a quarter of a nanosecond off the pattern's breakpoints, because a source
stepping on whole nanoseconds beside the pattern stopped a whole-receiver transient with
'timestep too small'. A VCCS (gnoise) turns it into a current into pd in the photocurrent's
direction, through a 0 V source that measures it. A voltage source drives the VCCS because a
current source with trrandom and a delay stays at zero in this ngspice, and trnoise cannot be
seeded.

The noise is checked twice before it is trusted. benches/model/noise_check.spice drives the
source into a short over the whole record, and the bench stops if that current's rms
(noise_injected_ua) differs by more than 2 % from the rms of the PWL waveform itself
(noise_sequence_ua). The sensed current in the receiver's record (noise_record_ua) is held to
the same tolerance. The rms is 0.77 uA at tt, more than noise_in_ua, because the input-referred
density climbs above the front end's band (the photodiode's 7.6 pF), where Z(f) takes it off
again at the limiter.

The light is 0.3 of the 10 uA pattern, 3 uA average at 10 dB extinction (0.55 and 5.45 uA), a
little above the model's sensitivity. The model reads noise.spice, filters the noise through the
front end Z(f) from the photodiode's terminal (the photodiode's pole lies ahead of the injection
point), and adds it to the pattern's limiter waveform before the slicer. A pulse shorter than the
difference of the two buffer delays is dropped (buffer_output), which stands in for the buffer's
own bandwidth. The bench prints both error counts (model_errors_noisy and
transistor_errors_noisy) beside the eyes. measure_ber gives an eye of 0 where there are errors,
so an error on one side only shows as a large eye error.

### Sensitivity

No transistor run reaches an error rate of 1e-9, which would need some 1e10 bits. The run that
bounds the model's sensitivity (the model_sensitivity stretch row) is the noisy record at 3 uA. It
tests the part of the error rate that the model computes from noise: that the receiver's own noise,
referred to the limiter through Z(f), spreads the crossings and moves the decisions as the model
says. The size of the noise, the sigma of the Gaussian tail, is held against the transistors by
the model_noise bench below. Where the model and the transistors agree on that eye and on that
sigma, and the transistors make no error in its 127 bits at 3 uA, the model's 2.2 to 2.9 uA at
1e-9 is not contradicted. The model predicts an
error rate between 10^-9.5 and 10^-15.4 at 3 uA in the same run (log10_ber_3ua), so an error-free
record is what it expects. The figure is still an extrapolation of a Gaussian tail. The model's
noise is integrated to 2 GHz where the injected noise stops at 500 MHz, and its noisy eye is
smaller than the transistors' at every corner, so the sensitivity errs on the high side.

## The model's own noise

The noisy record above feeds the same injected samples to the model and to the transistors, so it
tests how noise moves the crossings but not how large the model takes the noise to be. That sigma,
the limiter's output noise over Z_mid (input_noise in link.py), sets the error rate and the
sensitivity and enters no eye: halving it moves the sensitivity by 3 dB and leaves model_eye
where it was. The model_noise bench (src/henfiber_model/noise_bench.py) holds it against the
noise that the transistors carry, in four steps.

1. It runs benches/model/front.spice, which also writes the AC response from the photodiode's
   terminal to LA2's output (midp - midn, front_la2.dat). The mid-band gain to LA2 is fitted there
   as Z_mid is fitted to the limiter's output.
2. It writes a noise sequence of 600 samples 1 ns apart with the front end's input-referred
   density, as for the noisy record, but with every frequency bin at its expected amplitude and
   only the phase drawn (seed 1). A Gaussian sequence this short would move its own rms by several
   per cent with the seed, and the figure would carry that spread. The sequence's band runs from
   its first bin, 1.67 MHz, to 500 MHz.
3. benches/model/noise_record.spice runs the 3 uA record of noisy.spice for 0.6 us with that
   noise injected, then the same circuit again with the VCCS's gain altered to zero, the
   noiseless twin. Both records keep the noise source's breakpoints. The bench stops if the sensed
   current of the noisy record is more than 2 % off the sequence's rms, or if the twin's exceeds
   1 % of it.
4. The transistors' figure (noise_transistor_ua) is the rms of the noisy record less its twin at
   LA2's output, from 50 ns to the end, over the mid-band gain to LA2. The model's figure
   (noise_model_ua) is input_noise with the limiter's output noise density integrated over the
   sequence's band, at zero photocurrent, because the records carry no shot noise.

The model_noise row of signoff/henfiber_rx.toml holds their ratio (noise_ratio, transistors over
model) between 0.8 and 1.25 at every corner. The node is LA2's output, as the design review asks
(Review of the strong-light loop, G2). The pattern's swing there is about a third of that at
lap - lan (la2_z_mid_kohm against z_mid_kohm).

The figures below are from `signoff sim signoff/henfiber_rx.toml model_noise -j 2 --out
build/sim/model_noise_final` on a copy of commit ae777d9. The run of commit 2ffe37f in section CPU
gave the same figures.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| noise_ratio | 1.069 | 1.076 | 1.071 | 1.071 |
| noise_transistor_ua, 1.67 to 500 MHz (uA) | 0.357 | 0.301 | 0.343 | 0.367 |
| noise_model_ua, 1.67 to 500 MHz (uA) | 0.334 | 0.279 | 0.320 | 0.342 |
| noise_model_wide_ua, the sensitivity's, 1 kHz to 2 GHz (uA) | 0.351 | 0.290 | 0.331 | 0.371 |
| la2_noise_mv, rms at LA2 (mV) | 4.49 | 4.22 | 4.58 | 4.15 |
| la2_z_mid_kohm, gain to LA2 (kOhm) | 12.6 | 14.0 | 13.4 | 11.3 |
| la2_fit_error | 0.034 | 0.031 | 0.032 | 0.037 |
| noise_sequence_ua, noise_record_ua (uA) | 0.765, 0.769 | 0.797, 0.802 | 0.930, 0.935 | 0.650, 0.654 |

The transistors carry 7 to 8 % more noise than the model's sigma over the same band. The
input-referred density climbs above the front end's band, and LA2, one stage short of the
limiter's output, passes more of the top of the band than Z(f) does. The model's sensitivity
takes its sigma from 1 kHz to 2 GHz, which lies between 3.6 % below and 1.1 % above the
transistors' figure at the four corners.

## Figures

The figures below are from `signoff sim signoff/henfiber_rx.toml model -j 2 --out
build/sim/model_new3` on a copy of commit ae777d9, at the four corners, with the core as extracted
and the other blocks as schematics. signoff labels the rows "met on the schematic" in such a run.
They stand until the next CI run renews them.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| eye_100m_ui, periodic (UI) | 0.971 | 0.969 | 0.973 | 0.967 |
| eye_100m_model_ui, bits 200 to 326 of the record (UI) | 0.971 | 0.969 | 0.972 | 0.967 |
| eye_100m_transistor_ui (UI) | 0.976 | 0.974 | 0.975 | 0.973 |
| eye_100m_error_ui (UI) | 0.0055 | 0.0057 | 0.0031 | 0.0054 |
| eye_150m_ui, periodic (UI) | 0.966 | 0.962 | 0.966 | 0.964 |
| eye_150m_model_ui, bits 30 to 156 of the record (UI) | 0.957 | 0.953 | 0.958 | 0.955 |
| eye_150m_transistor_ui (UI) | 0.962 | 0.959 | 0.960 | 0.959 |
| eye_150m_error_ui (UI) | 0.0044 | 0.0061 | 0.0023 | 0.0041 |
| eye_noisy_model_ui, 3 uA (UI) | 0.918 | 0.922 | 0.921 | 0.912 |
| eye_noisy_transistor_ui, 3 uA (UI) | 0.932 | 0.937 | 0.939 | 0.925 |
| eye_noisy_error_ui (UI) | 0.0138 | 0.0147 | 0.0186 | 0.0124 |
| eye_error_ui, the worst (UI) | 0.0138 | 0.0147 | 0.0186 | 0.0124 |
| bit errors, transistors at 100 Mb/s, 150 Mb/s and 3 uA | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| model_errors_noisy | 0 | 0 | 0 | 0 |
| noise_sequence_ua, noise_injected_ua, noise_record_ua (uA) | 0.773, 0.774, 0.778 | 0.805, 0.807, 0.810 | 0.940, 0.941, 0.945 | 0.658, 0.659, 0.662 |
| log10_ber_3ua | -10.9 | -15.4 | -12.3 | -9.5 |
| sens_1e9_ua (uA) | 2.68 | 2.21 | 2.51 | 2.90 |
| sens_1e9_offset_limit_ua (uA) | 3.99 | 3.50 | 3.78 | 4.25 |
| noise_in_ua (uA) | 0.351 | 0.290 | 0.332 | 0.371 |
| offset_in_ua (uA) | -0.010 | -0.047 | -0.034 | 0.009 |
| Z_mid (kOhm) | 42.6 | 47.8 | 43.6 | 39.3 |
| f_L (kHz) | 208 | 180 | 153 | 276 |
| f_n (MHz), Q | 286, 0.97 | 255, 0.90 | 244, 0.95 | 353, 0.92 |
| f_p (MHz) | 392 | 341 | 341 | 444 |
| f_pd (MHz) | 113 | 113 | 113 | 113 |
| buffer delay, rise and fall (ns) | 1.22, 1.36 | 1.30, 1.45 | 1.42, 1.57 | 1.11, 1.23 |
| isi_ratio | 0.0020 | 0.0022 | 0.0020 | 0.0018 |
| droop_7_bits | 0.087 | 0.076 | 0.065 | 0.114 |
| fit_error | 0.049 | 0.045 | 0.049 | 0.046 |

The noiseless eye is set mostly by the buffer's rise and fall delays, which differ by 0.12 to
0.16 ns, and by the residual offset slicing the slow optical edges. The band limit's
interference is small at 100 Mb/s, and the baseline wander over PRBS7's longest run is 6 to 11 %
of a step. The model's noiseless eyes are 0.002 to 0.006 UI smaller than the transistors'. With
noise at 3 uA the model's eye is 0.012 to 0.019 UI smaller than the transistors', so it overstates
the jitter that the noise causes. No record had a bit error, so no error counts could be compared.

## CPU

Every deck writes its child CPU seconds to cpu_seconds.txt in its run folder, and
tools/bench_cpu.py reads each command bench's run from its command.log. The model bench used to
run the ber bench's whole 5.64 us record from en rising at every corner, and its planted fault
reruns the bench at every corner. It now runs a 3.3 us record that starts settled, and its two
other records and both benches' transient decks use KLU.

| Bench, commit of the run | tt (s) | ss_cold (s) | ss_hot (s) | ff_cold (s) | four corners (s) |
|---|---|---|---|---|---|
| model, a2c06bd (5.64 us record from en rising, Sparse) | 358 | 369 | 362 | 384 | 1479 |
| model, ae777d9 (3.3 us settled record, KLU) | 238 | 220 | 225 | 226 | 913 |
| model_noise, ae777d9 | 53 | 56 | 53 | 50 | 214 |

The per-corner figures are the sums of cpu_seconds.txt, and the last column is tools/bench_cpu.py's.
The runs were `signoff sim signoff/henfiber_rx.toml model -j 2` on copies of commit a2c06bd (out
build/sim/model_base) and commit ae777d9 (out build/sim/model_new3), and `signoff sim
signoff/henfiber_rx.toml model_noise -j 2` on a copy of commit ae777d9 (out
build/sim/model_noise_final). Each ran beside other work on the 8 cores, so a deck's CPU seconds move by
some 10 % from run to run. CI runs the model bench twice (the row and the fault
model_pole_in_rad.patch) and model_noise twice (the row and model_sigma_halved.patch): about 37
CPU-minutes in all, against about 49 for the model bench and its fault before.

### The short record against the ber bench's window

A settled record stands in for the ber bench's window only where its transistor eye is within
0.005 UI of the window's at every corner. The window's figure is eye_100m_transistor_ui of the run
of commit a2c06bd, which measured bits 300 to 553 of the ber bench's deck. The settled records'
figures are from the runs of commits 3159fd3 (1.6 us, bits 30 to 156, `signoff sim
signoff/henfiber_rx.toml model model_noise -j 2`, out build/sim/model_new), 2ffe37f (1.9 us, bits
60 to 186, `signoff sim signoff/henfiber_rx.toml model_noise model -j 2`, out
build/sim/model_new2) and ae777d9 (3.3 us, bits 200 to 326, above), all with KLU and a 100 ps
step. Bits 60 to 186 of the 3.3 us record gave the same eyes as the 1.9 us record.

| Corner | ber bench's window, 300 to 553 (UI) | settled, 30 to 156 (UI) | settled, 60 to 186 (UI) | settled, 200 to 326 (UI) | difference at 200 to 326 (UI) |
|---|---|---|---|---|---|
| tt | 0.9765 | 0.9684 | 0.9748 | 0.9761 | -0.0004 |
| ss_cold | 0.9770 | 0.9656 | 0.9719 | 0.9743 | -0.0028 |
| ss_hot | 0.9728 | 0.9694 | 0.9728 | 0.9752 | +0.0024 |
| ff_cold | 0.9728 | 0.9655 | 0.9722 | 0.9728 | 0.0000 |

Every record had no bit error. Bits 30 to 156 and 60 to 186 miss the 0.005 UI at three corners and
at one (ss_cold, by 0.0002 UI), so the bench takes bits 200 to 326. The ber bench's window is not
settled either: its halves, bits 300 to 426 and 427 to 553, differ by 0.0015 UI at ss_cold and
0.0016 at ss_hot.

### Solver and step

KLU was taken in the three transient decks because it left every transistor eye and error count
of eye150.spice and noisy.spice exactly as the Sparse runs of commit a2c06bd gave them, to the
five digits that the bench prints, at all four corners (runs of commits a2c06bd and ae777d9
above). Its saving did not show through the spread of these runs: eye150.spice took 55 to 65 s on
Sparse and 45 to 68 s on KLU. eye.spice and noise_record.spice have no Sparse run of their own.
eye.spice is covered by the comparison with the ber bench's window above, and noise_record.spice
takes the same solver for both of its records.

The step was first doubled from 50 ps and 33 ps to today's 100 ps and 66 ps, at tt and ss_hot on
the earlier bench, whose 100 Mb/s record was the ber bench's deck from en rising. Those runs were
`signoff sim signoff/henfiber_rx.toml model --corner tt` and `--corner ss_hot` on a copy of commit
032de9e, with and without the two `let step` lines changed.

| Corner, step | eye.spice (s) | eye150.spice (s) | noisy.spice (s) | whole bench (s) | eye_100m_transistor_ui | eye_150m_transistor_ui | eye_noisy_transistor_ui | eye_error_ui |
|---|---|---|---|---|---|---|---|---|
| tt, 50 and 33 ps | 338 | 105 | 125 | 590 | 0.9741 | 0.9645 | 0.9331 | 0.0130 |
| tt, 100 and 66 ps | 176 | 55 | 70 | 322 | 0.9756 | 0.9638 | 0.9326 | 0.0126 |
| ss_hot, 50 and 33 ps | 337 | 99 | 127 | 584 | 0.9641 | 0.9634 | 0.9420 | 0.0177 |
| ss_hot, 100 and 66 ps | 190 | 54 | 71 | 339 | 0.9661 | 0.9636 | 0.9418 | 0.0176 |

That doubling moved no transistor eye by more than 0.002 UI and left every error count at 0.

The largest step was doubled once more (200 ps at 100 Mb/s, 133 ps at 150 Mb/s) on a copy of
commit ae777d9 with the three `let step` lines changed (`signoff sim signoff/henfiber_rx.toml
model -j 2`, out build/sim/model_step). It cut the three records from about 200 to about 135 CPU-s
a corner, but the 100 Mb/s eye moved by -0.0059 UI at tt and +0.0053 UI at ff_cold against the
100 ps step, the 150 Mb/s eye by up to 0.0031 UI, and at ss_cold and ss_hot the sensed noise
current of the noisy record was 2.0 % above the sequence's rms (0.822 against 0.805 uA, 0.959
against 0.940 uA), just past the bench's 2 % tolerance, so the bench stopped.

At 1.5 times the step (150 ps at 100 Mb/s, 99 ps at 150 Mb/s) every criterion held, and the decks
take it: eye.spice and noisy.spice set 150p and eye150.spice 99p. Against the CI run of commit
649c4fe, `signoff sim signoff/henfiber_rx.toml model -j 4` on the working tree of commit db9d642
with the three `let step` lines changed (out build/steps/run/model150) moved no transistor eye by
more than 0.0039 UI (eye_150m at tt), kept every error count at 0, and left the 100 Mb/s record
within 0.0028 UI of the ber bench's window. The noisy record's sensed current sat 1.2 to 1.3 %
above the sequence's rms, against 0.6 % before. The bench took 185 CPU-s a corner in place of
215. doc/step-study.md, section Third study, holds the figures.

## Planted faults

tests/faults/model_pole_in_rad.patch divides the photodiode's pole by 2 pi in the model's light
channel, as if the fitted value were in rad/s, and the sign-off aims it at model_eye. At tt
(`signoff sim signoff/henfiber_rx.toml model --corner tt -j 1 --out build/sim/pole_tt` on a copy of
commit ae777d9 with the patch applied) the model's eye at 100 Mb/s falls to 0.585 UI against the
transistors' 0.976 UI, its records at 150 Mb/s and at 3 uA carry bit errors (eye 0), and
eye_error_ui is 0.962, so the row is missed. The model's sensitivity rises to 8.47 uA in the same
run. The bench commands set PYTHONPATH=src, because the venv's editable install points at the
original tree and a fault's copy would otherwise run the unpatched model.

tests/faults/model_sigma_halved.patch halves the circuit's part of the sigma in input_noise, where
the error rate and the sensitivity take it, and the sign-off aims it at model_noise. At tt
(`signoff sim signoff/henfiber_rx.toml model_noise model --corner tt -j 1 --out
build/sim/sigma_tt` on a copy of commit ae777d9 with the patch applied) noise_ratio rises from
1.069 to 2.138 and the row is missed. In the same run model_eye holds at 0.0138 UI, exactly as
without the patch, while the sensitivity falls from 2.68 to 1.34 uA, which is why the model's
sigma needs a row of its own.

tests/faults/int_cap_quarter.patch draws C_int at a quarter of its size, and the sign-off aims it
at loop_flow. In the earlier model bench at tt (`signoff sim signoff/henfiber_rx.toml model
--corner tt` on a copy of the working tree that became commit e630244, with the patch applied)
the fitted f_L rose from 199 to 770 kHz, the droop over 7 bits from 0.084 to 0.287, the model's
eye fell from 0.973 to 0.920 UI against the transistors' 0.932 UI on that bench's settled record
(eye_error_ui 0.012), and the sensitivity rose from 2.71 to 3.14 uA. That fault was not run
through the present bench.

## Offset

The model's offset is the nominal, systematic residue at the corner: no mismatch sample is drawn
in the model bench. It is the voltage by which the buffer's threshold sits away from the level
at which the loop holds the limiter output, 0.2 to 1.1 mV, and it is 0.005 to 0.03 uA when
referred to the input. It enters the eye as the slicing level of the waveform, so it moves rising
and falling crossings apart, and it enters the error rate as a shift of the decision threshold,
which brings one level closer to it and takes the other further away.

The spread over mismatch is the offset row's business (200 samples at four conditions on the
transistors), not the model's. To show what that limit is worth, the bench also prints
sens_1e9_offset_limit_ua, the sensitivity of a die whose offset sits exactly at the row's
1 uA limit.

## What the model leaves out

- The limiter compresses. At 10 uA the transistors' limiter output spans 0.64 to 0.70 V peak to
  peak against the model's 0.71 to 0.84 V (the model bench's settled record in the CI run of
  commit 824d162), so crossings at 10 uA are slightly off. Near the sensitivity the signal is
  three times smaller and the limiter is close to linear.
- Every parameter is taken at 10 uA. At lower photocurrents the sink carries less current and
  the loop's f_L falls (doc/crossings.md, Offset loop over the photocurrent), which the model
  does not follow.
- The buffer's own bandwidth does not filter the noise in the model, and the noise is integrated
  to 2 GHz. The model's noise (0.29 to 0.37 uA) is therefore well above the noise row's figure
  (0.12 to 0.13 uA, 1 kHz to 100 MHz over the transimpedance at 10 MHz), because the front end's
  output noise peaks between 100 and 300 MHz, and the sensitivity errs on the high side.
- The buffer's delay does not depend on the overdrive, which matters most near the
  sensitivity, where the overdrive is small and the noise moves it.
- The injected noise is the front end's input-referred density at 10 uA, not at 3 uA, and it
  stops at 500 MHz.
- The fit of Z(f) is within about 5 % of the AC data over the passband. The bench prints its
  largest error as fit_error.

## Tests

tests/test_model_link.py checks the equations against known answers: the cursors of a
single-pole pulse (x / (1 - x) with x = exp(-T/tau)), Q(6) = 9.87e-10 for Gaussian noise, the
droop of the loop's high-pass over 7 and 20 equal bits against the formula, the buffer's delays
by direction in both orders, and the sensitivity of a wide channel. tests/test_model_fit.py
checks the fits on synthetic responses, the deck runner on a resistive divider and on a failing
deck (and that the runner logs each deck's CPU seconds), and that a missing or garbled parameter
file fails.

tests/test_model_noise.py checks the noise sequence: a flat density keeps its level up to
500 MHz once interpolated as the PWL source does it, a density cut at 100 MHz gives the rms
sqrt(S f_c) and nothing above 150 MHz, the seed fixes the samples, and a garbled density, a
missing source file and garbled PWL lines fail. tests/test_model_record.py checks the model on a
record from rest on a wide channel: open without noise, a noise pulse on a rising edge closing
the eye by its share of the 0.5 ns edge (0.2 and 0.4 of the modulation give 0.01 and 0.02 UI),
a pulse across a one making exactly that bit wrong, the noise entering after the photodiode's
pole, and short pulses swallowed by unequal delays in both orders. tests/test_model_bench.py
checks the ber posts that the bench borrows, the transistors' eye on a synthetic record whose
one edge is moved by +1 and -2 ns, the worst of three errors in three orders, and that a missing or
garbled record fails.

tests/test_model_noise_bench.py checks the model_noise bench: a sequence with exact amplitudes
gives the rms of its density over its band for five seeds, the band of 600 samples 1 ns apart,
the noise of a density whose square rises linearly in frequency over a band between grid points
(exact under the trapezoid rule), the rms of a 50 MHz sine of 2 mV added to a record and measured
against its twin on other time points (and with the two swapped), the fitted gain to LA2, the
model's sigma for a flat density, the ratio in both orders, and that a missing or garbled LA2
table, AC tables on other frequencies, a twin short of the window and non-positive figures fail.
The bench itself runs on synthetic decks, with the .noise table on frequencies of its own as
ngspice writes it, and must stop when the record carries half the noise or the twin a tenth of it.
