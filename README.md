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
their gain holds over corners, amplify the difference by about 35 dB (the model bench's mid-band
transimpedance is 50 to 60 kOhm in the CI run), and the output buffer
turns it into a CMOS bit. The offset loop integrates LA2's output, which stays linear up to the
link's strongest signal, and steers a degenerated sink at the reference input, so both inputs
carry the average photocurrent. Light detect
reads the DC voltage across the signal TIA's feedback resistor, which carries exactly the
average photocurrent, through megohm taps that start at the resistor's own contacts, and
weighs a copy of it against idet with idet/4 of hysteresis. The core (both TIAs, their bias
and the offset op-amp) is drawn, and every whole-receiver bench runs on its extracted netlist.

While no light arrives the receiver sleeps: a small controller (rx_ctl) clocked by the host
turns off everything but the signal TIA at a low bias and light detect, and light detect wakes
it with no clock. henfiber_rx is the analog level (spice/rx_analog.spice) and the controller,
which runs as its RTL in Icarus under ngspice's d_cosim in every whole-receiver transient.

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
| en | in | CMOS | high enables the receiver; low holds every current off and every output low |
| clk | in | CMOS, 20 to 30 MHz | host clock for the sleep controller; held or absent, the receiver stays awake |
| dout | out | CMOS | data, high for light; low while asleep |
| ld | out | CMOS | light detected |
| valid | out | CMOS | the receiver is awake and its offset loop has had its acquisition time |
| vdd, vss | supply | 1.62 to 1.98 V | vss is the substrate and both photodiode anodes |

## Sleep controller

rx_ctl (rtl/rx_ctl.sv) is the receiver's first logic block, a small synchronous controller that
sequences the sleep mode from a host clock. The receiver stays awake while light detect sees light, goes to
sleep once ld has been low for a dwell of 128 clocks, and wakes at once, with no clock, when ld
rises, when en falls or when the power-on reset is asserted. A stopped clock can therefore only
keep the receiver awake, and the receiver never needs the clock to receive.

| Port | Direction | Level | Function |
|---|---|---|---|
| clk | in | CMOS, 20 to 30 MHz | host clock (25 MHz in the testbenches) |
| por_n | in | CMOS, asynchronous | power-on reset from the analog side, low until the supply is good |
| en | in | CMOS, asynchronous | the receiver's enable pin |
| ld | in | CMOS, asynchronous | light detect |
| awake | out | CMOS | every block on, dout live |
| sleep | out | CMOS | asleep: the signal TIA at low bias, light detect and its bias on |
| valid | out | CMOS | awake, and the offset loop has had its acquisition time |

| State | Entered when | awake | sleep | valid |
|---|---|---|---|---|
| off | en low or por_n low, at once | 0 | 0 | 0 |
| awake | en and por_n high, or ld high while asleep, at once | 1 | 0 | 1 after 32 clocks from reset, 12 from a wake |
| asleep | ld low for the dwell while awake, on a clock edge | 0 | 1 | 0 |

The reset state is awake with every counter cleared. Only the clocked dwell sets the asleep
flag, and en low, por_n low or ld high clear it as levels. Each asynchronous input reaches the
counters through a two-stage synchroniser, and each asynchronous clear is released on the second
clock edge after its cause has gone. The dwell is 128 clocks (4.3 us at 30 MHz). It must outlast
light detect's assert delay at 8 uA after en, so that returning light keeps a working link
awake, and light detect takes 3.26 to 3.87 us there over the four corners (`signoff sim
design/range.toml ldtime8` on the working tree of commit 72c884f). valid falls as soon as the
receiver leaves awake. It rises a fixed count of clocks after the dwell counter clears, once the offset loop has acquired, and the count depends on how
the receiver became awake:

| Parameter | Default | Rule |
|---|---|---|
| DWELL | 128 | clocks of ld low before the receiver sleeps |
| VALID | 32 | clocks to valid after reset (1.1 us at 30 MHz), past the loop's 1.04 us acquisition after en at ss_cold |
| VALID_WAKE | 12 | clocks to valid after a wake (0.4 us at 30 MHz, 0.48 us at 25 MHz) |

After a wake the biases and light detect have been running all along, and the loop acquires in
0.12 to 0.23 us. Light detect asserts 1.4 to 2.0 us after the light, and valid must be high by
bit 300 of the link (3.0 us), so the full 32 clocks plus the synchroniser would come too late at
the slow corners. The valid counter is cleared by the reset and loaded with VALID - VALID_WAKE
while the dwell has run out, so that it ends VALID_WAKE clocks after a wake.

A self-checking testbench (rtl/tb/rx_ctl_tb.sv) compares the controller with a behavioural
model of its own, sample by sample every 20 ns and after every input change, under 900 random
actions from a fixed seed: light coming and going, short ld pulses, en and por_n dropping, and
the clock stopped for up to a few microseconds. It also starts the controller from 5120 state
codes without reset, every code of the asleep flag and the three synchroniser pipes with the
counters at their ends and at random codes (and the valid counter also at the code that the
dwell's end loads), and requires a legal state by the eighth clock and never sleep while ld is
high. The random actions must include a rise of valid 12 clocks after a wake. The reset test
(rtl/tb/rx_ctl_reset_tb.sv) starts every flop unknown and counts unknown outputs with no clock
and then at every clock through a sleep and a wake. flow/run.sh takes the controller through the
kit's stock OpenROAD flow (sky130hd, a 44 um core, CORNERS = slow fast) and then times the
routed layout with the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) library one at
a time, with a 5 % derate and the flow's SPEF. That SPEF is OpenRCX's extraction with the
platform's nominal rules, so the slow corner is not timed at maximum wiring RC nor the fast one
at minimum. `make ctl` runs all three.

In the CI run of commit 9ee0f3b the testbench compared 175643 samples with no failure, the reset
test found no unknown output, and the flow left no routing, DRC or antenna violation. The routed
controller has 78 cells (20 flip-flops, the logic, two conb_1 ties, the clock tree and hold
buffers, without fill, tap and decap cells) in a core of 1902 um2 on a 60 um square die. Its
worst slack is 0.673 ns at the slow corner and 0.218 ns at the fast one, both hold checks, with
setup slack of 29.8 and 32.2 ns at 30 MHz. The planted slip tests/faults/ctl_dwell_end_six_bits.patch,
which decodes the dwell's end from six of the counter's seven bits, gave 20741 failing samples in
the same run. The testbench and reset test took 5 CPU-s and the flow 98 CPU-s.

## Sleep mode

| Mode | Entered when | On | dout | valid |
|---|---|---|---|---|
| off | en low, or the supply under the power-on reset's threshold | nothing | low | low |
| awake | en and the reset released, or ld high while asleep | every block; the loop's preset runs as at en | live | high after 32 clocks from reset, 12 from a wake |
| asleep | ld low for the dwell of 128 clocks while awake | signal TIA at its sleep bias, light detect, the ibias diode, the power-on reset | low | low |

Asleep, the limiter and its constant-gm bias, the output buffer (whose NAND holds dout low), the
op-amp, the reference TIA, the sink and its replica, the pedestal and rx_bias's PMOS reference
are off. The sink's switch opens with awake, so the floating ctl draws nothing, and the preset
at the wake overwrites C_int. The signal TIA keeps its loop at a load of 24 to 64 uA from a sleep
reference of 0.6 uA (rx_bias), which still carries 63 uA of light through R_F and holds the input
at 0.49 to 0.55 V. The reference TIA's loads are switched off at their gate line and its output
is pulled to vss, so that both TIAs still share one filtered bias while awake. Light detect takes
its bias straight from the ibias diode, reads R_F's drop through taps of 33 kOhm, and holds ld
low for about 1.5 us after its followers start, since its comparator's two paths start apart
(doc/failures/light-detect-pulse-at-enable.md). The power-on reset (rx_por) is a supply
detector like the offset loop's bias good, and holds the controller in reset below 1.09 to
1.31 V over the four corners (`signoff sim design/sleep.toml por`, a 10 us supply ramp with en
tied to it, on the working tree of commit 45f0d20).

The supply current asleep in the dark, branch by branch, from an operating point of the analog
level with the schematic core (`signoff sim design/sleep.toml sleep_op` on the working tree of
commit 72c884f), in uA; the reference pins' own currents (20 uA into ibias, 6 uA into idet) are
apart:

| Branch | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| signal TIA load | 44.0 | 24.1 | 31.0 | 64.4 |
| signal TIA follower | 9.3 | 7.3 | 7.5 | 11.3 |
| reference TIA | 0.02 | 0.00 | 0.03 | 0.03 |
| TIA bias mirror and its sleep feed | 1.3 | 1.0 | 1.0 | 1.7 |
| sleep reference | 0.9 | 0.7 | 0.8 | 1.1 |
| light detect's bias diode | 3.3 | 3.0 | 3.2 | 3.4 |
| light detect's followers | 6.6 | 6.0 | 6.4 | 6.9 |
| light detect's copies | 6.6 | 6.0 | 6.3 | 6.9 |
| light detect's comparator | 6.8 | 6.2 | 6.5 | 7.2 |
| power-on reset | 3.1 | 2.4 | 2.5 | 3.8 |
| everything else | 0.00 | 0.00 | 0.00 | 0.01 |
| total | 82.0 | 56.7 | 65.4 | 106.7 |

The controller's own current is not simulated (it runs in Icarus). Its 20 flip-flops hold
their state asleep while the clock runs; the host can stop the clock in sleep, since a stopped
clock only keeps the receiver awake once light returns.

Light wakes a sleeping receiver through light detect, which asserts 1.4 to 2.0 us after 10 uA
arrives at the four corners (the wake bench's wake_ns), the loop's preset runs, and the first
bits are right 1.6 to 2.2 us after the light, inside the 300-bit window (3.0 us) that en has.
valid follows 12 clocks later. The controller's dwell must outlast light detect's assert delay,
so a link whose light sits under light detect's threshold (about 6 uA average, the ber3 bench's
3 uA for example) falls asleep unless the host stops the clock, which then keeps it awake.

### The controller in the benches

In every whole-receiver transient that starts with en low or from a supply ramp, spice/rx_ctl.spice
runs the RTL in Icarus under ngspice's d_cosim, with one input and one output vector. A kit cell
stands at each of its pins (clkbuf_1 for clk, buf_1 for por_n, en and ld, buf_2 for awake,
sleep and valid), so no bridge drives an analog block, and `make cosim` compiles the RTL into
build/cosim/. The host clock is a 25 MHz pulse with 1 ns edges through 50 Ohm. d_cosim holds its
outputs at 0 at the operating point, and the RTL's flops have no value until a reset, so a deck
that starts with en high and ld low would leave awake unknown (doc/cosim.md). The benches that
start settled at an operating point with en high, and those with no logic acting (noise, dark,
offset, loop, tia, opamp, ldloop and the model's decks), therefore use the analog level with
its awake and sleep lines from kit cells (rx_bench_mode in benches/fixture.spice). acquire and
ber3 hold the clock low, acquire so that the dark-settled loop it tests is not put to sleep
first (that case is the wake bench's) and ber3 because its 3 uA lies under light detect's
threshold. The ld bench uses a build of the controller with a dwell of 4 clocks, since the full
dwell on kit cells would cost about 12 CPU-s in each of its 404 runs while the dwell's length
has no part in the thresholds; its clock runs once light detect has settled after en, its ramp
up is read asleep and its ramp down awake, and the row ld_assert_asleep checks that the assert
was read asleep.

`make wake-gates` runs the wake bench once at tt with the flow's gate-level netlist on kit
transistors (yosys's write_spice of the routed controller, `make ctl-gates`) in place of the RTL.
Its first run, on commit df95573's tree, stopped at signoff's 30-minute limit for a run without
a result; the bench now allows 150 minutes and has not been run again, so the whole receiver
with the gate-level controller is not yet recorded. The controller alone at gate level, through
a reset, a sleep and a wake at tt, is recorded in doc/cosim.md.

## Results

Every figure in this section is from the CI run of commit 9ee0f3b (`HOME=$(mktemp -d) CI=true
bash .ci/run` in a fresh clone with nothing beside it, signoff 1.6c, 2026-12-24), unless a
paragraph names another run. `signoff run signoff/henfiber_rx.toml` and `signoff run
signoff/rx_core.toml` both ended in SIGNOFF PASS, and signoff/pending is empty. The run exited 0
and took 31.7 min wall and 172.8 CPU-minutes (166.0 user, 6.7 system) on 8 cores, over the
budget of 150 CPU-minutes and 30 minutes (see CPU below). The commits after it change documents,
the datasheet generator and its test, and comments. In every whole-receiver bench the core (both
TIAs, their bias and the offset op-amp) is its layout as extracted by Magic (capacitance only),
with each group of parallel fingers merged into one kit device with m (doc/step-study.md, The
merged core), and the other blocks are schematics with junction areas and estimated wire
capacitance, so signoff labels the rows "met on the schematic". The controller runs as its RTL
under d_cosim wherever the receiver's transient starts with en low or from a supply ramp, and
the other benches use the analog level (Sleep mode, The controller in the benches). A dash is a
corner that the row does not name. doc/datasheet.md holds the same figures with their plots.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| ber_tt | at most 0 bits | 0 | - | - | - | met, with the controller |
| ber | at most 0 bits | 0 | 0 | 0 | 0 | met, with the controller |
| eye | at least 0.6 UI | 0.974 | 0.957 | 0.969 | 0.972 | met, with the controller |
| idd | at most 9 mA | 4.30 | - | - | - | met, with the controller |
| noise | at most 0.5 uA rms | 0.128 | 0.127 | 0.137 | 0.128 | met, analog level |
| offset | at least 0.98 of 200 samples within 1 uA | - | 1.00 at 0 C, 1.00 at 70 C | - | 1.00 at 0 C, 1.00 at 70 C | met, analog level, 1.62 V |
| loop_pm | at least 55 deg | 86.1 | 86.4 | 86.3 | 85.8 | met, analog level |
| loop_flow | 120 to 300 kHz | 193 | 167 | 142 | 257 | met, analog level |
| ld_assert | 4 to 8 uA | 6.09 | 6.07 | 6.11 | 6.09 | met, with the controller, asleep |
| ld_hyst | at least 1 uA | 1.52 | 1.55 | 1.55 | 1.47 | met, with the controller, asleep then awake |
| tia_peaking | at most 1 dB | 0.504 | 0.209 | 0.431 | 0.266 | met, analog level |
| opamp_pm | at least 55 deg | 83.1 | 87.3 | 85.1 | 79.8 | met, analog level |
| ld_loop_pm | at least 55 deg | 59.7 | 58.1 | 61.4 | 58.6 | met, analog level, both modes |
| startup | at most 1 us | 0.413 | 0.705 | 0.140 | 0.318 | met, with the controller on the ramp |
| model_eye | at most 0.1 UI | 0.0073 | 0.0147 | 0.0159 | 0.0048 | met, model against the analog level |
| model_sensitivity (stretch) | at most 3 uA | 2.52 | 1.92 | 2.40 | 2.68 | met, model |
| ber150 (stretch) | at most 0 bits | 0 | - | - | - | met, with the controller |
| ctl_bench | at most 0 samples | 0 | - | - | - | met, controller RTL in Icarus |
| ctl_reset | at most 0 outputs | 0 | - | - | - | met, controller RTL in Icarus |
| ctl_route | at most 0 violations | 0 | - | - | - | met, controller routed by the stock flow |
| ctl_slack_slow | at least 0 ns | 0.673 | - | - | - | met, routed controller, slow library |
| ctl_slack_fast | at least 0 ns | 0.218 | - | - | - | met, routed controller, fast library |

The project's own rows, in signoff/henfiber_rx.toml:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| sleep_current_tt | at most 100 uA asleep in the dark, 1.8 V | 86.1 | - | - | - | met |
| sleep_current | at most 150 uA asleep in the dark | 86.1 | 61.3 | 72.4 | 110.0 | met |
| wake_ber | at most 0 bits in bits 300 to 553 after light wakes the receiver | 0 | 0 | 0 | 0 | met |
| wake_squelch | no edge of dout asleep | 0 | 0 | 0 | 0 | met |
| wake_valid_asleep | valid high asleep for at most 1 ns | 0.040 | 0.062 | 0.055 | 0.027 | met |
| wake_valid | no compared bit after a wake with valid low | 0 | 0 | 0 | 0 | met |
| ld_assert_asleep | the ld bench's assert read asleep | 1 | 1 | 1 | 1 | met |
| offset_sigma | sigma of the residual offset at most 0.2 uA over the offset row's 200 samples | - | 0.094 at 0 C, 0.099 at 70 C | - | 0.133 at 0 C, 0.144 at 70 C | met, analog level, 1.62 V |
| model_noise | transistors' input-referred noise over the model's sigma, 0.8 to 1.25 | 1.07 | 1.08 | 1.08 | 1.07 | met, model against the analog level |
| ld_assert_mismatch | at least 0.98 of 200 samples with ld_assert in 4 to 8 uA | - | 1.00 | - | 1.00 | met, with the controller |
| ld_hyst_mismatch | at least 0.98 of 200 samples with ld_hyst of at least 1 uA | - | 1.00 | - | 1.00 | met, with the controller |
| dark_sink | sigma over mean of the dark sink current at most 0.2 over 200 samples | - | 0.164 | - | 0.187 | met, analog level |
| startup_settled | no run that ends outside 5 % of the reference | 0 | 0 | 0 | 0 | met |
| powerup_ber | at most 0 bits after a 1 us supply ramp with en tied high | 0 | 0 | 0 | 0 | met, with the controller |
| acquire_ber | at most 0 bits after light arrives on a receiver settled in the dark | 0 | 0 | 0 | 0 | met, with the controller, clock held |
| ber150_corners | at most 0 bits at 150 Mb/s | 0 | 0 | 0 | 0 | met, with the controller |
| eye150 | at least 0.8 UI at 150 Mb/s | 0.908 | 0.832 | 0.880 | 0.864 | met, with the controller |
| ber63 | at most 0 bits at 63 uA average, 6 dB extinction | 0 | 0 | 0 | 0 | met, with the controller |
| eye63 | at least 0.8 UI at 63 uA average, 6 dB extinction | 0.955 | 0.889 | 0.903 | 0.970 | met, with the controller |
| ber3 | at most 0 bits at 3 uA average, 10 dB extinction | 0 | 0 | 0 | 0 | met, with the controller, clock held |

The eye at 150 Mb/s narrowed from 0.941 to 0.962 UI (the CI run of commit 0c4667a) to 0.832 to
0.908 UI with the sleep mode, while the 100 Mb/s eye moved by at most 0.021 UI. The cause was not
isolated in this work: the same fall shows with the controller's clock running and held, so the
analog changes (the reference TIA's switched load gate, the shorter taps on the signal TIA's
input, light detect's faster loops) are the candidates. The row's 0.8 UI still holds with 0.03 UI
to spare at ss_cold.

### Offset

With the offset loop on LA2's output, LA3's offset, the output buffer's and the op-amp's reach
the input through about 10 kOhm, and the residual offset's sigma had risen to 0.23 to 0.36 uA.
Removing one group's mismatch at a time put two thirds of the variance in the op-amp's lvt
mirror, then LA3's loads and the buffer. The mirror is now w=20 l=4 (W/L kept at 5 for the
pair's headroom at ss_cold), and LA3 is a cell of its own, rx_la_out, with loads of w=5.73
l=21.7 and a pair of w=72, so LA1 and LA2 inside the loop keep their size
(doc/failures/offset-margin-loop-on-la2.md). The sigma is now 0.094 to 0.144 uA, and the row
offset_sigma holds it under 0.2 uA (5 sigma of the 1 uA limit) on the offset row's own 800 runs.
The wider LA3 also moves the startup figure, which reads LA3's output common mode: after en
rises it now settles within 5 % only once the preset ends (0.413 us at tt and 0.705 us at
ss_cold, against 0.035 and 0.047 us on commit 824d162), inside the 1 us limit. The startup
bench also prints the op-amp tail's least V_DS during the preset, 0.168 to 0.190 V over the four
corners.

### Link model

The link model (doc/model.md) predicts an eye of 0.972, 0.970, 0.974 and 0.968 UI at tt,
ss_cold, ss_hot and ff_cold on a settled 100 Mb/s record (bits 200 to 326), where the
transistors' record in the model bench gives 0.978, 0.979, 0.977 and 0.972 UI. The model bench's
transistor records run on the analog level with its mode lines from kit cells, since they start
settled at an operating point. model_eye is the worst of three comparisons (100 Mb/s, 150 Mb/s
and 3 uA with the receiver's own noise injected). Its sensitivity for a bit error rate of 1e-9
is 1.92 to 2.68 uA, with 0.25 to 0.33 uA of input noise. The bench model_noise holds the sigma
behind that sensitivity against the transistors: a 3 uA record with the input noise injected,
less its noiseless twin, at LA2's output and referred to the input by the gain to LA2, over the
model's sigma for the injected noise's band (1.67 to 500 MHz). The ratio is 1.07 to 1.08.

### Drawn core

The drawn core alone (signoff/rx_core.toml) is 152 by 184 um (27968 um2), with the op-amp's
longer mirror at the end of its pfet row. The sleep mode added the reference loads' gate switch,
its pull-up and the awake inverter beside the load array, the reference output's pull-down and
its idle twin on the signal output, and cut the light-detect taps to four segments of 8.75 um;
the bounding box did not change. It is clean in Magic's DRC and the kit's KLayout deck and
matches its schematic in netgen. The row core_peaking (at most 1 dB), with the photodiode and its
dummy at the inputs, the limiter as the load and 22.5 uA into ibtia, gives 0.473 and 0.508 dB at tt, 0.151 and 0.009 dB at ss_cold, 0.377 and 0.486 dB at ss_hot, and 0.254 and 0.260 dB at ff_cold (signal TIA, then
reference TIA). That row runs on Magic's own netlist, finger by finger. The whole-receiver
benches run on the same netlist with each group of parallel fingers merged into one kit device
of the finger's size with m and mult set to the count (250 fingers into 41 devices, `make
extracted`). doc/rx_core_layout.png shows the core, written by tools/layout_png.py.

![rx_core layout](doc/rx_core_layout.png)

### Planted faults

Seven faults are planted, each a patch that signoff applies to a copy, and the run caught all seven:

| Patch | Slip | Row it failed, worst figure |
|---|---|---|
| tests/faults/la2_outputs_swapped.patch | the middle limiter stage's outputs swapped, so the offset loop runs as positive feedback | loop_pm, -94.2 deg at ff_cold |
| tests/faults/gmbias_no_startup.patch | the constant-gm bias without its start-up pull-down | startup_settled, 1 run unsettled at every corner |
| tests/faults/int_cap_quarter.patch | both C_int drawn a quarter of their size | loop_flow, 441 to 789 kHz |
| tests/faults/model_pole_in_rad.patch | the photodiode's pole taken in rad/s in the link model | model_eye, 0.960 to 0.966 UI |
| tests/faults/model_sigma_halved.patch | the model's circuit noise halved where the sensitivity takes it | model_noise, 2.15 to 2.17 |
| tests/faults/ctl_dwell_end_six_bits.patch | the controller's dwell ended on six of its seven bits, so it sleeps after 64 clocks | ctl_bench, 20741 failing samples |
| tests/faults/layout_output_via_on_wrong_bar.patch | a via of the core's layout script on the wrong load bar, which shorts outs to outr | the LVS of rx_core |

### CPU

CI is over its budget. tools/bench_cpu.py on the run's folders gives the CPU seconds of each
bench's runs, timed from each run's log on 8 busy cores; they add up to 9949 CPU-s (166
CPU-minutes), and the rest of the 172.8 CPU-minutes is pytest, the core's layout and extraction,
the posts and signoff itself. The CI run of commit 45f0d20, with the wake deck at 300 ps and the
startup deck over 4 us with its clock running, took 152.5 CPU-minutes and 27.5 minutes wall, and
most benches ran 10 to 35 % faster there with the same decks (acquire 484 against 653 CPU-s, ld
2272 against 2655), so this machine's speed moved between the two runs.

| Bench | Runs | CPU s, commit 9ee0f3b | CPU s, commit 45f0d20 |
|---|---|---|---|
| ld | 404 | 2655 | 2272 |
| offset | 800 | 1301 | 1262 |
| dark | 400 | 683 | 500 |
| acquire | 4 | 653 | 484 |
| ber3 | 4 | 621 | 520 |
| wake | 4 | 614 | 621 |
| powerup | 4 | 522 | 392 |
| model, fault model_pole_in_rad | 4 | 506 | 423 |
| ber | 4 | 492 | 474 |
| model | 4 | 447 | 410 |
| ber63 | 4 | 445 | 447 |
| ber150 | 4 | 411 | 368 |
| model_noise, with its fault | 8 | 256 | 203 |
| startup, with its fault | 8 | 166 | 368 |
| ctl_flow | 1 | 98 | 85 |
| ldloop, noise, tia, opamp, loop, with loop's two faults | 28 | 69 | 65 |
| ctl, with its fault | 2 | 11 | 10 |

Against the CI run of commit 0c4667a (91 CPU-minutes), the sleep mode added the wake bench, the
controller's start from en and its clock in ld (2.3 CPU-s a run more over 404 runs), a start
from en and a dark settling of 4.2 us in acquire, Sparse in place of KLU in ber, ber150 and wake
(doc/failures/klu-with-running-clock.md), and about 1.1 CPU-s of setup in every run of the
larger netlist. Its decks already take the larger steps that their recorded comparisons allowed
(doc/step-study.md, The sleep mode). The levers left are the ld bench's start from en (about a
fifth of each run) and the KLU failures, which cost about a fifth of ber, ber150 and wake.

### Other records

The TIA bias (ibtia) is 22.5 uA. At 20 uA the TIA peaked by 1.064 dB at the ss crossing with
low passives (doc/attempts/tia-peaking-crossing.md). The corner crossings (ss with low passives,
ff with high passives, ff at 70 C at 1.98 V and at 1.62 V) are recorded in doc/crossings.md from
one `make crossings` run on commit f08bde3, and every row is met there. The offset loop's low
cutoff moves with the sink's current: the same run gives 118.4 kHz at 0 uA at ss_hot and 320.6
kHz at 63 uA at ff_cold, outside 120 to 300 kHz and listed as misses there. The specification
sets that row at 10 uA, so this is recorded in doc/crossings.md and doc/design_review.rst (rows
R4 and G3), and is not gated.

At the link's strongest signal, 63 uA average, LA3 is fully switched, so the offset loop
integrates LA2's output, which is still linear there and keeps the slicing level near the middle
of the eye (doc/failures/strong-light-duty-cycle.md). `make range` on commit f08bde3
(doc/range.md) gives no errors and an eye of 0.934, 0.861, 0.876 and 0.962 UI at 10 dB
extinction (11.45 and 114.5 uA) at tt, ss_cold, ss_hot and ff_cold, beside the CI bench ber63 at
6 dB. doc/range.md and doc/crossings.md record the receiver before the sleep mode and were not
rerun in this work. Light detect asserts 1.43 to 2.00 us after 10 uA of light reaches the sleeping
receiver and releases 1.35 to 1.91 us after it goes, awake (`make ldtime` on commit df95573, in
doc/datasheet.md). At 8 uA, with the light on as en rises, it asserts after 3.46, 3.87, 3.68 and
3.26 us at tt, ss_cold, ss_hot and ff_cold (`signoff sim design/range.toml ldtime8` on the
working tree of commit 72c884f), under the controller's dwell of 4.27 us at 30 MHz.

## Using it

`signoff`, the machine's sign-off tool, is required.
Only SIGNOFF PASS is signed off: a run is signed off only when its last line is SIGNOFF PASS.
SIGNOFF OPEN means that every failure is on signoff/pending, and is not a sign-off.

On a fresh machine, `make` builds the Python environment in build/venv, the core's layout in
build/layout/rx_core.gds (`make layout`, the core's script through Magic) and its netlist
(`make extracted`: `signoff extract` of the core, then tools/merge_fingers.py), runs the ber
bench at tt on the extracted core and prints its bit errors, eye opening and supply current, and
writes the eye diagram to build/eye.png. `make test` runs the pytest suite, `make extracted`,
then `signoff run` whole on each configuration in signoff/ (rx_core.toml, the drawn core alone,
and henfiber_rx.toml, the receiver). CI (.ci/run) runs `make test` and then `make eye`, which
draws build/eye.png from the sign-off's own ber run at tt rather than running it again, and
fails when either fails. `make ctl` runs the sleep controller's testbench and reset test
(`make ctl-bench`, into build/ctl) and its flow (`make ctl-flow`, into build/ctl_flow).
`make cosim` compiles the controller's RTL for d_cosim into build/cosim (`make test` does it
first). `make ctl-gates` turns the flow's netlist into kit-cell SPICE with yosys and runs the
controller alone at gate level against its RTL (design/cosim.toml, doc/cosim.md), and `make
wake-gates` runs the wake bench with that gate-level controller at tt.
`build/venv/bin/python tools/bench_cpu.py build/signoff/henfiber_rx` prints the runs and CPU
seconds of each bench in a finished run. signoff keeps no times, so a run's seconds are those
from the creation of its log to its last write, which equal its CPU time on a machine that is
not oversubscribed. `make layout-png` redraws doc/rx_core_layout.png. `make tables` sweeps the gm/ID and inverter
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
| src/henfiber_meas/ | measurement code (bit comparison, eye, offset, thresholds, start-up, AC margins, sleep and wake) |
| src/henfiber_model/ | the link model, its fits and the model bench's command |
| layout/ | the core's layout script, for Magic and the kit's device generators |
| tests/ | its pytest tests, the PRBS7 patterns (tests/cases/, written by tools/prbs7.py) and the planted faults |
| design/ | configurations outside CI (tables, crossings, range) and the table decks |
| rtl/ | the sleep controller and, in rtl/tb/, its testbench and reset test |
| flow/ | the controller's configuration, constraints and script for the stock OpenROAD flow |
| tools/ | the finger merger, the table writer, the crossings and range records, the datasheet, the CPU reader, the layout picture, the pattern generator and the ctl bench's script |
| doc/ | the datasheet and its plots, the model, the design review, design failures, recorded attempts, the crossings and range records and the core's layout picture |
