# Link model

The link model predicts the receiver's horizontal eye at dout and its bit error rate against
average photocurrent, from parameters that the model bench measures on the transistors at the
same corner. It lives in src/henfiber_model (numpy and scipy), one effect a function in
src/henfiber_model/link.py, and runs under signoff as the command bench `model` of
signoff/henfiber_rx.toml.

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
| eye_100m | benches/model/eye.spice, the ber bench's deck: PRBS7 at 100 Mb/s and 10 uA, en rising at 0, 5.64 us | 300 to 553 | periodic steady state |
| eye_150m | benches/model/eye150.spice, PRBS7 at 150 Mb/s and 10 uA, started settled at the average, 1.12 us | 30 to 156 | the same record, from rest |
| eye_noisy | benches/model/noisy.spice, PRBS7 at 100 Mb/s and 3 uA, started settled, with the receiver's input-referred noise injected at pd, 1.6 us | 30 to 156 | the same record with the same noise, from rest |

The transient decks set their largest step once, in a `let step` line at the top of the control
block (50 ps at 100 Mb/s, 33 ps at 150 Mb/s).

### 100 Mb/s, the eye row's window

The eye row measures bits 300 to 553 of the ber bench's record from en rising. A record that
starts settled cannot stand in for it: bits 30 to 156 of such a record gave 0.972 UI at ss_hot
against the ber bench's 0.964 UI, because the offset loop is still settling 3 us after en rises
at the slow, hot corner. The bench therefore runs the ber bench's deck itself, on the netlist
that signoff supplies, and compares the model's periodic eye with that window.

### 150 Mb/s

The model predicts the eye at 150 Mb/s (UI 6.666667 ns) with the parameters fitted at 100 Mb/s, and
prints it as eye_150m_ui. A whole ber150 window would add 3.76 us of transient, so the transistors
run a shorter record that starts at the 10 uA operating point (the pattern opens with a one, and a
second source takes 8.2 uA off it for the first nanosecond). The noisy record below starts the same
way at 3 uA. Bits 30 to 156 are one whole period of the pattern that begins 200 ns in, long after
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
says. Where the model and the transistors agree on that eye and the transistors make no error in
its 127 bits at 3 uA, the model's 2.2 to 2.9 uA at 1e-9 is not contradicted. The model predicts an
error rate between 10^-9.3 and 10^-15.4 at 3 uA in the same run (log10_ber_3ua), so an error-free
record is what it expects. The figure is still an extrapolation of a Gaussian tail. The model's
noise is integrated to 2 GHz where the injected noise stops at 500 MHz, and its noisy eye is
smaller than the transistors' at every corner, so the sensitivity errs on the high side.

## Figures

The figures below are from `signoff sim signoff/henfiber_rx.toml model -j 2 --out build/model4`
at commit 032de9e, at the four corners, with the core as extracted and the other blocks as
schematics. signoff labels the rows "met on the schematic" in such a run. They stand until the
next CI run renews them.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| eye_100m_model_ui (UI) | 0.973 | 0.971 | 0.975 | 0.969 |
| eye_100m_transistor_ui, bits 300 to 553 from en rising (UI) | 0.974 | 0.973 | 0.964 | 0.973 |
| eye_100m_error_ui (UI) | 0.0016 | 0.0026 | 0.0108 | 0.0046 |
| eye_150m_ui, periodic (UI) | 0.968 | 0.964 | 0.969 | 0.966 |
| eye_150m_model_ui, bits 30 to 156 of the record (UI) | 0.959 | 0.956 | 0.961 | 0.957 |
| eye_150m_transistor_ui (UI) | 0.964 | 0.962 | 0.963 | 0.960 |
| eye_150m_error_ui (UI) | 0.0051 | 0.0066 | 0.0025 | 0.0037 |
| eye_noisy_model_ui, 3 uA (UI) | 0.920 | 0.925 | 0.924 | 0.913 |
| eye_noisy_transistor_ui, 3 uA (UI) | 0.933 | 0.941 | 0.942 | 0.923 |
| eye_noisy_error_ui (UI) | 0.0130 | 0.0162 | 0.0177 | 0.0092 |
| eye_error_ui, the worst (UI) | 0.0130 | 0.0162 | 0.0177 | 0.0092 |
| bit errors, transistors at 100 Mb/s, 150 Mb/s and 3 uA | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| model_errors_noisy | 0 | 0 | 0 | 0 |
| noise_sequence_ua, noise_injected_ua, noise_record_ua (uA) | 0.772, 0.774, 0.774 | 0.805, 0.806, 0.806 | 0.939, 0.940, 0.940 | 0.657, 0.658, 0.658 |
| log10_ber_3ua | -10.7 | -15.4 | -12.3 | -9.3 |
| sens_1e9_ua (uA) | 2.71 | 2.21 | 2.52 | 2.94 |
| sens_1e9_offset_limit_ua (uA) | 4.00 | 3.50 | 3.78 | 4.26 |
| noise_in_ua (uA) | 0.354 | 0.292 | 0.334 | 0.374 |
| offset_in_ua (uA) | 0.013 | -0.017 | -0.005 | 0.027 |
| Z_mid (kOhm) | 42.7 | 47.9 | 43.6 | 39.4 |
| f_L (kHz) | 199 | 175 | 142 | 270 |
| f_n (MHz), Q | 286, 0.97 | 256, 0.90 | 244, 0.95 | 353, 0.92 |
| f_p (MHz) | 397 | 343 | 344 | 453 |
| f_pd (MHz) | 113 | 113 | 113 | 113 |
| buffer delay, rise and fall (ns) | 1.22, 1.36 | 1.30, 1.45 | 1.42, 1.57 | 1.12, 1.23 |
| isi_ratio | 0.0019 | 0.0021 | 0.0019 | 0.0017 |
| droop_7_bits | 0.084 | 0.074 | 0.061 | 0.112 |
| fit_error | 0.050 | 0.046 | 0.050 | 0.047 |

The noiseless eye is set mostly by the buffer's rise and fall delays, which differ by 0.12 to
0.16 ns, and by the residual offset slicing the slow optical edges. The band limit's
interference is small at 100 Mb/s, and the baseline wander over PRBS7's longest run is 6 to 11 %
of a step. The largest noiseless error is at ss_hot, where the ber bench's window still holds
some of the loop's settling after en rises, which the periodic model does not have. With noise
at 3 uA the model's eye is 0.009 to 0.018 UI smaller than the transistors', so it overstates the
jitter that the noise causes. No record had a bit error, so no error counts could be compared.

## CPU

Every deck writes its child CPU seconds to cpu_seconds.txt in its run folder. At the step of
today's benches, one corner costs about 590 CPU-seconds, almost all of it in the three
whole-receiver records. The same decks with the largest step doubled (100 ps at 100 Mb/s, 66 ps
at 150 Mb/s), run at tt and ss_hot from a copy of commit 032de9e with the two `let step` lines
changed (`signoff sim signoff/henfiber_rx.toml model --corner tt` and `--corner ss_hot`), gave the
figures below.

| Corner, step | eye.spice (s) | eye150.spice (s) | noisy.spice (s) | whole bench (s) | eye_100m_transistor_ui | eye_150m_transistor_ui | eye_noisy_transistor_ui | eye_error_ui |
|---|---|---|---|---|---|---|---|---|
| tt, 50 and 33 ps | 338 | 105 | 125 | 590 | 0.9741 | 0.9645 | 0.9331 | 0.0130 |
| tt, 100 and 66 ps | 176 | 55 | 70 | 322 | 0.9756 | 0.9638 | 0.9326 | 0.0126 |
| ss_hot, 50 and 33 ps | 337 | 99 | 127 | 584 | 0.9641 | 0.9634 | 0.9420 | 0.0177 |
| ss_hot, 100 and 66 ps | 190 | 54 | 71 | 339 | 0.9661 | 0.9636 | 0.9418 | 0.0176 |

Doubling the step moved no transistor eye by more than 0.002 UI and left every error count at 0.
Because a [[fault]] reruns the row at every corner, CI runs the bench eight times: about 79
CPU-minutes at today's step, or about 44 at the doubled step, against about 15 for the earlier
bench with its one short record.

## Planted faults

tests/faults/model_pole_in_rad.patch divides the photodiode's pole by 2 pi in the model's light
channel, as if the fitted value were in rad/s, and the sign-off aims it at model_eye. At tt
(`signoff sim signoff/henfiber_rx.toml model --corner tt` on a copy of commit 032de9e with the
patch applied) the model's eye at 100 Mb/s falls to 0.580 UI against the transistors' 0.974 UI,
its records at 150 Mb/s and at 3 uA carry bit errors (eye 0), and eye_error_ui is 0.964, so the
row is missed. The model's sensitivity rises to 8.57 uA in the same run. The bench command sets
PYTHONPATH=src, because the venv's editable install points at the original tree and a fault's
copy would otherwise run the unpatched model.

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
