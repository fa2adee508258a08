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

The model bench (src/henfiber_model/bench.py) makes three runs of its own in its run folder, on
the netlist that signoff supplies (the core as extracted, the other blocks as schematics), and
writes the fitted values to model.params there.

| Parameter | Run | How |
|---|---|---|
| f_pd | benches/model/front.spice, AC from the light input and from the photodiode's terminal | single pole fitted to their ratio |
| Z_mid, f_L, f_n, Q, f_p | the same deck, AC from the photodiode's terminal to lap - lan, loop closed at 10 uA | complex least-squares fit from f_L/20 to 5 times the upper -3 dB point |
| v_n | the same deck, .noise at lap - lan | rms of the density from 1 kHz to 2 GHz |
| offset | the same deck's operating point, and benches/model/buffer.spice, a DC sweep of rx_obuf at the limiter's common-mode level | buffer threshold less the limiter's settled differential output |
| rise and fall delays | benches/model/buffer.spice, rx_obuf with its real bias and load, driven by the limiter waveform that the model predicts for the first 33 bits | mean delay from the input's crossing of the threshold to dout's crossing of vdd/2, for each direction |

The bench then runs benches/model/eye.spice, the whole receiver on 1.6 us of the pattern. Its
operating point sits at the 10 uA average (the pattern opens with a one, and a second source
takes 8.2 uA off it for the first nanosecond), so the loop starts settled and one period of the
pattern, bits 30 to 156, gives the transistors' eye. eye_error_ui is the magnitude of the
model's eye less that one.

## Figures

The figures below and in the rest of this note are from the model bench in the CI run of commit
824d162 (2026-12-23), which README.md, Results, cites.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| eye_ui, model (UI) | 0.973 | 0.971 | 0.975 | 0.969 |
| eye_transistor_ui, bits 30 to 156 (UI) | 0.971 | 0.970 | 0.972 | 0.968 |
| eye_error_ui (UI) | 0.0013 | 0.0007 | 0.0031 | 0.0008 |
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

The eye is set mostly by the buffer's rise and fall delays, which differ by 0.12 to 0.16 ns, and
by the residual offset slicing the slow optical edges. The band limit's interference is small at
100 Mb/s, and the baseline wander over PRBS7's longest run is 6 to 11 % of a step.

In that run the bench took about 115 s a corner, one ngspice thread each: 4 s for the front
end's runs, 18 s for the buffer's and 93 s for the transistors' record, against 337 to 352 s for
the ber bench's longer record.

## Planted fault

tests/faults/int_cap_quarter.patch draws C_int at a quarter of its size. The sign-off aims it at
loop_flow. In the model bench at tt (`signoff sim signoff/henfiber_rx.toml model --corner tt` on
a copy of the working tree that became commit e630244, with the patch applied) the fitted f_L
rises from 199 to 770 kHz, the droop over 7 bits from 0.084 to 0.287, the model's eye falls from
0.973 to 0.920 UI against the transistors' 0.932 UI (eye_error_ui 0.012), and the sensitivity
rises from 2.71 to 3.14 uA.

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
  peak in the model bench's eye.dat against the model's 0.71 to 0.84 V, so crossings at 10 uA are
  slightly off. Near the
  sensitivity the signal is four times smaller and the limiter is linear.
- Every parameter is taken at 10 uA. At lower photocurrents the sink carries less current and
  the loop's f_L falls (doc/crossings.md, Offset loop over the photocurrent), which the model
  does not follow.
- The buffer's own bandwidth does not filter the noise in the model, and the noise is integrated
  to 2 GHz. The model's noise (0.29 to 0.37 uA) is therefore well above the noise row's figure
  (0.12 to 0.13 uA, 1 kHz to 100 MHz over the transimpedance at 10 MHz), because the front end's
  output noise peaks between 100 and 300 MHz, and the sensitivity errs on the high side.
- The buffer's delay does not depend on the overdrive, and the transistors' transient is
  noiseless, so the eye comparison covers deterministic jitter only.
- The fit of Z(f) is within about 5 % of the AC data over the passband. The bench prints its
  largest error as fit_error.

## Tests

tests/test_model_link.py checks the equations against known answers: the cursors of a
single-pole pulse (x / (1 - x) with x = exp(-T/tau)), Q(6) = 9.87e-10 for Gaussian noise, the
droop of the loop's high-pass over 7 and 20 equal bits against the formula, the buffer's delays
by direction in both orders, and the sensitivity of a wide channel. tests/test_model_fit.py
checks the fits on synthetic responses, the deck runner on a resistive divider and on a failing
deck, and that a missing or garbled parameter file fails.
