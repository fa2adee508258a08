# henfiber-rx

henfiber-rx is a 100 Mb/s plastic-optical-fibre receiver front end in SKY130 for an MRI-safe
patient monitor. The current of an N-well/P-substrate photodiode goes in, and a CMOS data bit
(dout) and a light-detect flag (ld) come out. It runs from one 1.62 to 1.98 V supply over 0 to
70 C, and it is built from sky130_fd_pr transistors, res_high_po resistors and cap_mim_m3_1
capacitors only.

```
  pd ───►┌─────────┐ out  ┌─────┐  ┌─────┐ mid ┌─────┐ lap/lan  ┌──────────────┐
    │    │ TIA sig ├─────►│ LA1 ├─►│ LA2 ├──┬─►│ LA3 ├─────────►│ preamp, OTA, ├──► dout
    │    └──┬──────┘  ┌──►└─────┘  └─────┘  │  └─────┘          │ NAND, inv    │
    │  taps │ R_F     │   constant-gm bias  │                   └──────────────┘
    │  ┌────┴──────┐  │                     ▼
    └─►│ light     ├──┼──► ld          R_int, C_int, op-amp (integrator) ──► ctl
 idet─►│ detect    │  │           preset for 0.5 us once bias is good ─────►│
       └───────────┘  │                                                       │
 pdref ─►┌─────────┐  │                                                       │
    ▲    │ TIA ref ├──┘                                                       │
    ├──── pedestal, 14 uA                                                     │
    └──── sink with R_S ◄─────────────────────────────────────────────────────┘
```

Two identical shunt-feedback TIAs (1 kOhm of res_high_po) see the photodiode and a dark dummy
of equal capacitance, and take their load and follower bias from one shared reference, so that
its mismatch and noise are common to both. Three resistively loaded stages, biased by a constant-gm cell so that
their gain holds over corners, amplify the difference by about 31 dB, and the output buffer
turns it into a CMOS bit. The offset loop integrates LA2's output, which stays linear up to the
link's strongest signal, and steers a degenerated sink at the reference input, so both inputs
carry the average photocurrent. Light detect
reads the DC voltage across the signal TIA's feedback resistor, which carries exactly the
average photocurrent, through megohm taps that start at the resistor's own contacts, and
weighs a copy of it against idet with idet/4 of hysteresis. The core (both TIAs, their bias
and the offset op-amp) is drawn, and every whole-receiver bench runs on its extracted netlist.

A link model in Python (src/henfiber_model, doc/model.md) takes its parameters from the
receiver's own runs at each corner and predicts the eye at dout and the bit error rate against
average photocurrent. doc/datasheet.md collects every figure of the sign-off run with its source
and its plots, and `make datasheet` writes it.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| pd | in | about 0.65 V | signal photodiode cathode |
| pdref | in | about 0.65 V | dummy photodiode cathode |
| ibias | in | 20 uA into the pin | bias reference |
| idet | in | 6 uA into the pin | light-detect reference |
| en | in | CMOS | high enables the receiver; low holds every current off and both outputs low |
| dout | out | CMOS | data, high for light |
| ld | out | CMOS | light detected |
| vdd, vss | supply | 1.62 to 1.98 V | vss is the substrate and both photodiode anodes |

## Results

The tables below and doc/datasheet.md are from the CI run of commit 824d162, before the offset
loop moved to LA2's output, the replica's feed to 24 uA and the bit-error benches to a 100 ps
largest step (doc/step-study.md). No sign-off run has been made on the tree since then, so the
rows added since (ber150_corners and eye150 at every corner, ber63, eye63 and ber3, and the
model bench's three comparisons in model_eye) have figures only from the single-bench runs that
this README, doc/model.md, doc/step-study.md and doc/design_review.rst (rows F1 to F5) name.
On the tree of commit 11a397a, `signoff sim signoff/henfiber_rx.toml model --corner tt,ss_hot` gave eye_error_ui 0.0138 and 0.0186 UI and sens_1e9_ua 2.68 and 2.51 uA, `ber150 --corner ss_cold,ss_hot` no errors and an eye of 0.951 and 0.938 UI, and `ber ber63 --corner ss_cold` no errors with eyes of 0.977 and 0.893 UI.
signoff/pending holds the five rows of the sleep controller, which is not built yet, so the
best verdict of a run on this tree is SIGNOFF OPEN.

Every figure below is from the CI run of commit 824d162 (`HOME=$(mktemp -d) bash .ci/run` in a
fresh clone, signoff 1.6c, 2026-12-23): `signoff run signoff/henfiber_rx.toml` and `signoff run
signoff/rx_core.toml` both ended in SIGNOFF PASS, and signoff/pending is empty. The whole CI took
26.2 min wall and 185 CPU-minutes on 8 cores. In every whole-receiver bench the core (both TIAs,
their bias and the offset op-amp) is its layout as extracted by Magic (capacitance only), and the
other blocks are schematics with junction areas and estimated wire capacitance. signoff labels
such rows "met on the schematic", because not every block is drawn. A dash is a corner that the
row does not name. doc/datasheet.md holds the same figures with their plots.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| ber_tt | at most 0 bits | 0 | - | - | - | met, extracted core |
| ber | at most 0 bits | 0 | 0 | 0 | 0 | met, extracted core |
| eye | at least 0.6 UI | 0.974 | 0.973 | 0.964 | 0.973 | met, extracted core |
| idd | at most 9 mA | 4.30 | - | - | - | met, extracted core |
| noise | at most 0.5 uA rms | 0.126 | 0.117 | 0.130 | 0.126 | met, extracted core |
| offset | at least 0.98 of 200 samples within 1 uA | - | 1.00 at 0 C, 1.00 at 70 C | - | 1.00 at 0 C, 1.00 at 70 C | met, extracted core, 1.62 V |
| loop_pm | at least 55 deg | 86.2 | 86.5 | 86.5 | 85.8 | met, extracted core |
| loop_flow | 120 to 300 kHz | 185 | 163 | 132 | 250 | met, extracted core |
| ld_assert | 4 to 8 uA | 6.20 | 6.17 | 6.20 | 6.19 | met, extracted core |
| ld_hyst | at least 1 uA | 1.68 | 1.70 | 1.72 | 1.65 | met, extracted core |
| tia_peaking | at most 1 dB | 0.493 | 0.239 | 0.419 | 0.254 | met, extracted core |
| opamp_pm | at least 55 deg | 90.3 | 93.3 | 90.9 | 88.4 | met, extracted core |
| ld_loop_pm | at least 55 deg | 77.9 | 80.8 | 81.4 | 70.8 | met, extracted core |
| startup | at most 1 us | 0.035 | 0.270 | 0.048 | 0.027 | met, extracted core |
| model_eye | at most 0.1 UI | 0.0013 | 0.0007 | 0.0031 | 0.0008 | met, model against the extracted core |
| model_sensitivity (stretch) | at most 3 uA | 2.71 | 2.21 | 2.52 | 2.94 | met, model |
| ber150 (stretch) | at most 0 bits | 0 | - | - | - | met, extracted core |

The project's own rows, in signoff/henfiber_rx.toml:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| ld_assert_mismatch | at least 0.98 of 200 samples with ld_assert in 4 to 8 uA | - | 1.00 | - | 1.00 | met, extracted core |
| ld_hyst_mismatch | at least 0.98 of 200 samples with ld_hyst of at least 1 uA | - | 1.00 | - | 1.00 | met, extracted core |
| dark_sink | sigma over mean of the dark sink current at most 0.2 over 200 samples | - | 0.166 | - | 0.187 | met, extracted core |
| startup_settled | no run that ends outside 5 % of the reference | 0 | 0 | 0 | 0 | met, extracted core |
| powerup_ber | at most 0 bits after a 1 us supply ramp with en tied high | 0 | 0 | 0 | 0 | met, extracted core |
| acquire_ber | at most 0 bits after light arrives on a receiver settled in the dark | 0 | 0 | 0 | 0 | met, extracted core |

The link model (doc/model.md) predicts an eye of 0.973, 0.971, 0.975 and 0.969 UI at tt,
ss_cold, ss_hot and ff_cold, where the transistors' own record in the model bench gives 0.971,
0.970, 0.972 and 0.968 UI. Its sensitivity for a bit error rate of 1e-9 is 2.21 to 2.94 uA, and
3.50 to 4.26 uA for a die whose offset sits at the offset row's 1 uA limit. It uses 0.29 to
0.37 uA of input noise, integrated to 2 GHz at the limiter output, and a nominal residual offset
of -0.017 to 0.027 uA.

The drawn core alone (signoff/rx_core.toml, same CI run) is 152 by 184 um (27968 um2). It is
clean in Magic's DRC and the kit's KLayout deck and matches its schematic in netgen. The row
core_peaking (at most 1 dB), with the photodiode and its dummy at the inputs, the limiter as the
load and 22.5 uA into ibtia, gives 0.466 and 0.444 dB at tt, 0.182 and 0.217 dB at ss_cold, 0.369
and 0.401 dB at ss_hot, and 0.249 and 0.225 dB at ff_cold (signal TIA, then reference TIA).
doc/rx_core_layout.png shows it, written by tools/layout_png.py.

![rx_core layout](doc/rx_core_layout.png)

Five faults are planted, each a patch that signoff applies to a copy. In the run of commit
824d162 four were caught: the last limiter stage's outputs swapped (then the loop's input),
which failed loop_pm, tests/faults/gmbias_no_startup.patch (the constant-gm bias without its
start-up pull-down), which failed startup_settled, tests/faults/int_cap_quarter.patch (C_int
drawn a quarter of its size), which failed loop_flow, and
tests/faults/layout_output_via_on_wrong_bar.patch (a via of the layout script on the wrong load
bar, which shorts outs to outr), which failed the LVS of rx_core. Since the offset loop
integrates LA2's output, the first is tests/faults/la2_outputs_swapped.patch, which swaps the
middle stage's outputs. On a patched copy of commit 8f73154, `signoff sim
signoff/henfiber_rx.toml loop --corner tt` gives -93.9 deg for loop_pm with it, and 599 kHz for
loop_flow with int_cap_quarter.patch. The fifth, tests/faults/model_pole_in_rad.patch, takes the
photodiode's pole in rad/s in the link model and is aimed at model_eye. On a patched copy of
commit 032de9e the model bench at tt gave an eye error of 0.964 UI (doc/model.md). None of the
three has yet been through a whole `signoff run`.

The TIA bias (ibtia) is 22.5 uA. At 20 uA the TIA peaked by 1.064 dB at the ss crossing with
low passives (doc/attempts/tia-peaking-crossing.md). The corner crossings (ss with low passives,
ff with high passives, ff at 70 C at 1.98 V and at 1.62 V) are recorded in doc/crossings.md from
one `make crossings` run on commit e630244, and every row is met there. The offset loop's low
cutoff moves with the sink's current. With the loop on LA2's output, `signoff sim
signoff/henfiber_rx.toml loop --at light=...` on commit 8f73154 gives 118.2 kHz at 0 uA and
127.5 kHz at 3 uA at ss_hot, and 320.5 kHz at 63 uA at ff_cold, so the first and the last fall
outside 120 to 300 kHz. The specification sets that row at 10 uA, so this is recorded there and in
doc/design_review.rst (row R4), and is not gated.

At the link's strongest signal, 63 uA average, LA3 is fully switched, so the offset loop
integrates LA2's output, which is still linear there and keeps the slicing level near the middle
of the eye. The rows ber63 and eye63 (6 dB extinction, 25.2 and 100.8 uA, eye at least 0.8 UI)
and ber3 (3 uA average at 10 dB extinction, where the preset starts the loop above the '1'
level) are the project's own. `signoff sim signoff/henfiber_rx.toml ber63 ber3 powerup --corner
tt,ss_cold,ss_hot,ff_cold -j 3` on commit 8f73154 gave no errors in any of the three benches,
and an eye at 63 uA of 0.955, 0.892, 0.905 and 0.969 UI at tt, ss_cold, ss_hot and ff_cold,
where the loop on LA3's output gave 0.753, 0.613, 0.633 and 0.826 UI
(doc/failures/strong-light-duty-cycle.md). The powerup bench now ramps ibias and idet with the
supply. `signoff sim design/range.toml ber63_10db` on the same commit gave no errors and an eye
of 0.935, 0.862, 0.878 and 0.964 UI at 10 dB extinction (11.45 and 114.5 uA). doc/range.md still
holds the `make range` run of commit e630244, made while the loop integrated LA3's output. Light
detect asserts 6.6 to 9.6 us after 10 uA of light arrives and releases 5.8 to 8.6 us after it
goes (`make ldtime` on commit f86f295, in doc/datasheet.md).

## Using it

`signoff`, the machine's sign-off tool, is required.
Only SIGNOFF PASS is signed off: a run is signed off only when its last line is SIGNOFF PASS.
SIGNOFF OPEN means that every failure is on signoff/pending, and is not a sign-off.

On a fresh machine, `make` builds the Python environment in build/venv and the core's layout
in build/layout/rx_core.gds (`make layout`, the core's script through Magic), runs the ber bench
at tt on the extracted core and prints its bit errors, eye opening and supply current, and
writes the eye diagram to build/eye.png. `make test` runs the measurement package's pytest
suite, `make layout`, then `signoff run` whole on each configuration in signoff/ (rx_core.toml,
the drawn core alone, and henfiber_rx.toml, the receiver). CI (.ci/run) runs `make` and then
`make test`, and fails when either fails. `build/venv/bin/python tools/bench_cpu.py
build/signoff/henfiber_rx` prints the runs and CPU seconds of each bench in a finished run.
signoff keeps no times, so a run's seconds are those from the creation of its run.log to its
last write, which equal its CPU time on a machine that is not oversubscribed. `make layout-png` redraws doc/rx_core_layout.png. `make tables` sweeps the gm/ID and inverter
delay decks of design/ at the four corners through `signoff sim design/tables.toml`, and
tools/tables.py turns that run into tables in build/tables/. `make crossings` runs the short
benches at the corner crossings through `signoff sim design/crossings.toml` and records them
in doc/crossings.md. `make range` runs the whole receiver at 63 uA average through `signoff sim
design/range.toml` and records it in doc/range.md. `make ldtime` times light detect's assert
and release on the same configuration into build/ldtime, since no sign-off row asks for them.
`make datasheet RUN=FOLDER RUN_NAME=TEXT LDTIME_NAME=TEXT` writes doc/datasheet.md and
doc/plots/ from a finished sign-off run (FOLDER holds henfiber_rx/ and rx_core/ as `signoff run`
leaves them in build/signoff) and that ldtime run.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block; henfiber_rx, rx_core, rx_la and rx_ldet only connect |
| benches/ | ngspice testbenches, the photodiode model, the bench fixture and the model bench's decks (benches/model/) |
| src/henfiber_meas/ | measurement code (bit comparison, eye, offset, thresholds, start-up, AC margins) |
| src/henfiber_model/ | the link model, its fits and the model bench's command |
| layout/ | the core's layout script, for Magic and the kit's device generators |
| tests/ | its pytest tests, the PRBS7 patterns (tests/cases/, written by tools/prbs7.py) and the planted faults |
| design/ | configurations outside CI (tables, crossings, range) and the table decks |
| tools/ | the table writer, the crossings and range records, the datasheet, the layout picture and the pattern generator |
| doc/ | the datasheet and its plots, the model, the design review, design failures, recorded attempts, the crossings and range records and the core's layout picture |
