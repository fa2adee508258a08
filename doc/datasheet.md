<!-- written by tools/datasheet.py from the CI run of commit 824d162, 2026-12-23. Rerun make datasheet RUN=FOLDER RUN_NAME="NAME" to rewrite it. -->
# henfiber-rx datasheet

henfiber-rx is a 100 Mb/s receiver front end for plastic optical fibre in SKY130. The current of an N-well/P-substrate photodiode goes in, and a CMOS data bit (dout) and a light-detect flag (ld) come out. Two matched shunt-feedback TIAs see the photodiode and a dark dummy, three resistively loaded limiter stages amplify their difference, and an offset loop steers a sink at the reference input so that both inputs carry the average photocurrent. Light detect weighs the average photocurrent against the idet reference.

```
  pd ───►┌─────────┐ out  ┌─────┐  ┌─────┐  ┌─────┐ lap/lan  ┌──────────────┐
    │    │ TIA sig ├─────►│ LA1 ├─►│ LA2 ├─►│ LA3 ├───┬─────►│ preamp, OTA, ├──► dout
    │    └──┬──────┘  ┌──►└─────┘  └─────┘  └─────┘   │      │ NAND, inv    │
    │  taps │ R_F     │      constant-gm bias         │      └──────────────┘
    │  ┌────┴──────┐  │                               ▼
    └─►│ light     ├──┼──► ld          R_int, C_int, op-amp (integrator) ──► ctl
 idet─►│ detect    │  │           preset for 0.5 us once bias is good ─────►│
       └───────────┘  │                                                       │
 pdref ─►┌─────────┐  │                                                       │
    ▲    │ TIA ref ├──┘                                                       │
    ├──── pedestal, 14 uA                                                     │
    └──── sink with R_S ◄─────────────────────────────────────────────────────┘
```

## Pins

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

## Operating conditions

The testbenches apply these conditions, and a row or plot that departs from them says so.

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | 0 to 70 C |
| Data | PRBS7 at 100 Mb/s, NRZ, 0.5 ns optical edges |
| Photocurrent | 10 uA average at 10 dB extinction (18.2 uA for a one, 1.8 uA for a zero) |
| Photodiode | bench model of 7.6 pF, 0.1 A/W and a 113 MHz pole, with a matched dark dummy at pdref |
| ibias | 20 uA into the pin, from a source with 10 MOhm and 1 pF to ground |
| idet | 6 uA into the pin, from a source with 10 MOhm and 1 pF to ground |
| Loads | dout and ld each drive a sky130_fd_sc_hd__buf_2 input and 20 fF |
| Supply and ground | through 1 Ohm each in the bit-error testbenches |

The corners move the resistors and capacitors with the transistors, slow with high values and fast with low ones.

| Corner | Process | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.8 V | 27 C |
| ss_cold | ss | high | 1.62 V | 0 C |
| ss_hot | ss | high | 1.62 V | 70 C |
| ff_cold | ff | low | 1.98 V | 0 C |

## Electrical characteristics

Every figure in this table is from the CI run of commit 824d162, 2026-12-23. The Run column names the configuration, signoff/henfiber_rx.toml or signoff/rx_core.toml, whose run in that folder made it, and each row's limit and unit are that configuration's. The Source column says what was simulated. "model" is the link model fitted to the front end's own runs at the corner, "extracted core" is the drawn core alone (both TIAs, their bias and the offset op-amp) as extracted from its layout, and "extracted core + schematic" is the whole receiver with that extracted core and every other block as its schematic, with junction areas and estimated wire loads. signoff labels all of the whole-receiver rows "schematic" in its netlist column, because not every block is drawn. A dash is a corner that the row does not name, and a stretch row gates nothing.

| Row | Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| ber_tt | bit errors in 254 bits at 100 Mb/s, 10 uA average, typical | at most 0 bits | 0 | - | - | - | extracted core + schematic | henfiber_rx | met |
| ber | bit errors in 254 bits at 100 Mb/s, 10 uA average, every corner | at most 0 bits | 0 | 0 | 0 | 0 | extracted core + schematic | henfiber_rx | met |
| eye | horizontal eye opening of the data output, extracted core, worst corner | at least 0.6 UI | 0.974 | 0.973 | 0.964 | 0.973 | extracted core + schematic | henfiber_rx | met |
| idd | supply current while receiving, 1.8 V, typical | at most 9 mA | 4.30 | - | - | - | extracted core + schematic | henfiber_rx | met |
| noise | input-referred noise current, integrated to 100 MHz, loop closed | at most 0.5 uA | 0.126 | 0.117 | 0.130 | 0.126 | extracted core + schematic | henfiber_rx | met |
| offset | share of 200 mismatch samples whose residual input offset is within 1 uA, untrimmed | at least 0.98 of 200 samples | - | 1.00 (0 C, 1.62 V), 1.00 (70 C, 1.62 V) | - | 1.00 (0 C, 1.62 V), 1.00 (70 C, 1.62 V) | extracted core + schematic | henfiber_rx | met |
| loop_pm | offset-cancellation loop phase margin | at least 55 deg | 86.2 | 86.5 | 86.5 | 85.8 | extracted core + schematic | henfiber_rx | met |
| loop_flow | low cutoff set by the offset-cancellation loop | 120 to 300 kHz | 185 | 163 | 132 | 250 | extracted core + schematic | henfiber_rx | met |
| ld_assert | average photocurrent at which light-detect asserts, untrimmed | 4 to 8 uA | 6.20 | 6.17 | 6.20 | 6.19 | extracted core + schematic | henfiber_rx | met |
| ld_hyst | light-detect hysteresis, assert less deassert | at least 1 uA | 1.68 | 1.70 | 1.72 | 1.65 | extracted core + schematic | henfiber_rx | met |
| tia_peaking | TIA closed-loop transimpedance peaking with the photodiode's capacitance (stability of the shunt loop) | at most 1 dB | 0.493 | 0.239 | 0.419 | 0.254 | extracted core + schematic | henfiber_rx | met |
| opamp_pm | offset op-amp phase margin in its integrator, loaded as in the receiver | at least 55 deg | 90.3 | 93.3 | 90.9 | 88.4 | extracted core + schematic | henfiber_rx | met |
| ld_loop_pm | phase margin of light detect's V-to-I follower loops, the worse of the two | at least 55 deg | 77.9 | 80.8 | 81.4 | 70.8 | extracted core + schematic | henfiber_rx | met |
| startup | time until the limiter's bias current is within 5 % of its settled value, after the supply reaches 90 % or en rises | at most 1 us | 0.0348 | 0.270 | 0.0483 | 0.0270 | extracted core + schematic | henfiber_rx | met |
| model_eye | model's eye opening less the transistors', magnitude | at most 0.1 UI | 0.00128 | 0.000746 | 0.00312 | 0.000795 | model | henfiber_rx | met |
| model_sensitivity (stretch) | model: average photocurrent for a bit error rate of 1e-9 | at most 3 uA | 2.71 | 2.21 | 2.52 | 2.94 | model | henfiber_rx | met |
| ber150 (stretch) | bit errors in 254 bits at 150 Mb/s, 10 uA average, typical | at most 0 bits | 0 | - | - | - | extracted core + schematic | henfiber_rx | met |
| ld_assert_mismatch | share of 200 mismatch samples whose light-detect assert lies within 4 to 8 uA | at least 0.98 of 200 samples | - | 1.00 | - | 1.00 | extracted core + schematic | henfiber_rx | met |
| ld_hyst_mismatch | share of 200 mismatch samples whose light-detect hysteresis is at least 1 uA | at least 0.98 of 200 samples | - | 1.00 | - | 1.00 | extracted core + schematic | henfiber_rx | met |
| dark_sink | spread of the offset sink's current in the dark over 200 mismatch samples, sigma over mean | sigma/mean at most 0.2 over 200 samples | - | 0.166 | - | 0.187 | extracted core + schematic | henfiber_rx | met |
| startup_settled | start-up runs that do not end within 5 % of the reference run in the conducting state | at most 0 | 0 | 0 | 0 | 0 | extracted core + schematic | henfiber_rx | met |
| powerup_ber | bit errors in 254 bits after a 300-bit window from the supply reaching 90 %, 1 us ramp with en tied high | at most 0 bits | 0 | 0 | 0 | 0 | extracted core + schematic | henfiber_rx | met |
| acquire_ber | bit errors in 254 bits after a 300-bit window from the light's arrival, en high and settled in the dark | at most 0 bits | 0 | 0 | 0 | 0 | extracted core + schematic | henfiber_rx | met |
| core_peaking | closed-loop transimpedance peaking of each drawn TIA, with the photodiode's 7.6 pF at its input and LA1 as its load, extracted | at most 1 dB | 0.466, 0.444 | 0.182, 0.217 | 0.369, 0.401 | 0.249, 0.225 | extracted core | rx_core | met |

Where a corner holds two figures, they are in the order that the bench prints them (core_peaking: signal TIA, then reference TIA). The offset figure is the share of samples within its limit at each temperature.

## Photocurrent range

The low end of the range is where the model predicts a bit error rate of 1e-9. It is highest at ff_cold, 2.94 uA, against the specification's stretch goal of at most 3 uA. The whole receiver on transistors ran only at 10 uA average (rows ber, powerup_ber and acquire_ber), where it made no error in 254 bits at every corner. This run holds no whole-receiver run at 63 uA, the link's strongest signal, so the top of the range is not shown on transistors here. That run is recorded outside CI in doc/range.md ("Receiver at the link's strongest signal"), with the tree that it names.

| Corner | Model, error rate of 1e-9 at | ber at 10 uA | powerup_ber at 10 uA | acquire_ber at 10 uA |
|---|---|---|---|---|
| tt | 2.71 uA | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong |
| ss_cold | 2.21 uA | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong |
| ss_hot | 2.52 uA | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong |
| ff_cold | 2.94 uA | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong |

## Acquisition and light detect

Each bit-error bench sends the pattern's bit 0 at a known moment (t0) and counts errors in bits 300 to 553. Acquisition is the time from t0 to the end of the last wrong bit, when every bit from bit 0 on is decided at the latency and sampling phase that the compared window found. It is 0 when no bit is wrong, and a whole number of UI otherwise. Bit 0 is sent at these moments:

- in the ber bench, when en rises at 0 with the light already on
- in the powerup bench, when the supply reaches 90 % of its 1 us ramp with en tied high
- in the acquire bench, when the light arrives at 0.2 us on a receiver settled in the dark

Light detect's times come from another run, make ldtime on commit f86f295, 2026-12-23, of the bench ldtime (design/range.toml, `make ldtime`). The receiver is enabled and settled in the dark, 10 uA of light arrives at 1 us and goes at 31 us, and each time runs from the light's step to ld's crossing of half the supply. The light is the pattern's average without the pattern, since light detect reads the average through taps of a few microseconds.

| Corner | After en rises | After power-up | After light arrives | ld asserted after light arrives | ld released after light goes |
|---|---|---|---|---|---|
| tt | 640 ns | 140 ns | 360 ns | 7.88 us | 6.91 us |
| ss_cold | 960 ns | 550 ns | 460 ns | 8.52 us | 7.53 us |
| ss_hot | 880 ns | 390 ns | 510 ns | 9.61 us | 8.57 us |
| ff_cold | 550 ns | 70 ns | 270 ns | 6.57 us | 5.78 us |

## Plots

### Eye

![eye at dout and at the limiter output](plots/eye.png)

Both panels are from the CI run of commit 824d162, 2026-12-23, at ss_hot, the corner with the narrowest eye at dout (0.964 UI over bits 300 to 553). dout is from the ber bench, and the limiter's differential output is from the same record (henfiber_rx/spec/ber/ss_hot/ber.dat), bits 300 to 553. Each panel is centred on its own crossings, since dout lags the limiter by the output buffer's delay.

### Transimpedance

![transimpedance against frequency](plots/transimpedance.png)

The model bench made these curves at every corner (front_z.dat) in the CI run of commit 824d162, 2026-12-23. They run from the photodiode's terminal to the limiter output, with the offset loop closed at 10 uA.

### Input noise

![input-referred noise density](plots/noise.png)

The model bench made these densities at every corner (front_noise.dat) in the CI run of commit 824d162, 2026-12-23. They are referred to the photodiode's terminal.

### Bit error rate

![bit error rate against average photocurrent](plots/ber.png)

The curves are the model's at each corner, from the parameters that the model bench fitted (model.params) in the CI run of commit 824d162, 2026-12-23. The ber bench's transistor runs at 10 uA gave no error in 254 bits with noiseless devices, so the marker at 1/254 is an upper bound and not a measured rate.

### Offset

![residual input offset over mismatch](plots/offset.png)

The offset bench made these 200 mismatch samples at each condition in the CI run of commit 824d162, 2026-12-23. The dashed lines are the limit of 1 uA.

| Condition | Least | Greatest | Sigma | Within 1 uA |
|---|---|---|---|---|
| ss_cold, 0 C, 1.62 V | -0.25 uA | 0.22 uA | 0.073 uA | 200 of 200 |
| ss_cold, 70 C, 1.62 V | -0.27 uA | 0.25 uA | 0.081 uA | 200 of 200 |
| ff_cold, 0 C, 1.62 V | -0.36 uA | 0.33 uA | 0.108 uA | 200 of 200 |
| ff_cold, 70 C, 1.62 V | -0.41 uA | 0.40 uA | 0.126 uA | 200 of 200 |

### Light detect

![ld against the average photocurrent, up and down](plots/ld.png)

The ld bench made this ramp at tt in the CI run of commit 824d162, 2026-12-23, from 0 to 10 uA and back at 10 nA/us. ld asserts at 6.20 uA and releases at 4.51 uA.

### Layout

![rx_core layout](rx_core_layout.png)

The drawn core is the picture that tools/layout_png.py made from build/layout/rx_core.gds (make layout-png), not a part of the run above.

## Not measured

- Bit errors of the whole receiver at any average photocurrent other than 10 uA, 63 uA included, in this run.
- Bit error rates below 1/254 on transistors, whose devices are silent in transient.
