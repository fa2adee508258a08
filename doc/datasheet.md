<!-- written by tools/datasheet.py from the CI run of commit 9ee0f3b. Rerun make datasheet RUN=FOLDER RUN_NAME="NAME" to rewrite it. -->
# henfiber-rx datasheet

henfiber-rx is a 100 Mb/s receiver front end for plastic optical fibre in SKY130. The current of an N-well/P-substrate photodiode goes in, and a CMOS data bit (dout) and a light-detect flag (ld) come out. Two matched shunt-feedback TIAs see the photodiode and a dark dummy, three resistively loaded limiter stages amplify their difference, and an offset loop steers a sink at the reference input so that both inputs carry the average photocurrent. Light detect weighs the average photocurrent against the idet reference. While no light arrives the receiver sleeps with light detect alive, under a small controller clocked by the host, and light wakes it within the same 300-bit window as en.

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

## Pins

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

## Operating conditions

The testbenches apply these conditions, and a row or plot that departs from them says so.

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | 0 to 70 C |
| Data | PRBS7 at 100 Mb/s, NRZ, 0.5 ns optical edges (150 Mb/s in the ber150 bench) |
| Photocurrent | 10 uA average at 10 dB extinction (18.2 uA for a one, 1.8 uA for a zero) |
| Photodiode | bench model of 7.6 pF, 0.1 A/W and a 113 MHz pole, with a matched dark dummy at pdref |
| ibias | 20 uA into the pin, from a source with 10 MOhm and 1 pF to ground |
| idet | 6 uA into the pin, from a source with 10 MOhm and 1 pF to ground |
| Loads | dout, ld and valid each drive a sky130_fd_sc_hd__buf_2 input and 20 fF |
| clk | 25 MHz with 1 ns edges through 50 Ohm; held low in the acquire and ber3 benches |
| Supply and ground | through 1 Ohm each in the bit-error testbenches |

The corners move the resistors and capacitors with the transistors, slow with high values and fast with low ones.

| Corner | Process | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.8 V | 27 C |
| ss_cold | ss | high | 1.62 V | 0 C |
| ss_hot | ss | high | 1.62 V | 70 C |
| ff_cold | ff | low | 1.98 V | 0 C |

## Electrical characteristics

Every figure in this table is from the CI run of commit 9ee0f3b. The Run column names the configuration, signoff/henfiber_rx.toml or signoff/rx_core.toml, whose run in that folder made it, and each row's limit and unit are that configuration's. The Source column says what was simulated. "model" is the link model fitted to the front end's own runs at the corner, "extracted core" is the drawn core alone (both TIAs, their bias and the offset op-amp) as extracted from its layout, and "extracted core + schematic" is the whole receiver with that extracted core, its parallel fingers merged, and every other block as its schematic, with junction areas and estimated wire loads. signoff labels all of the whole-receiver rows "schematic" in its netlist column, because not every block is drawn. The sleep controller's rows come from its RTL in Icarus and from its layout as the kit's stock OpenROAD flow routed it. A dash is a corner that the row does not name, and a stretch row gates nothing.

| Row | Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| ber_tt | bit errors in 254 bits at 100 Mb/s, 10 uA average, typical | at most 0 bits | 0 | - | - | - | extracted core + schematic | henfiber_rx | met |
| ber | bit errors in 254 bits at 100 Mb/s, 10 uA average, every corner | at most 0 bits | 0 | 0 | 0 | 0 | extracted core + schematic | henfiber_rx | met |
| eye | horizontal eye opening of the data output, extracted core, worst corner | at least 0.6 UI | 0.974 | 0.957 | 0.969 | 0.972 | extracted core + schematic | henfiber_rx | met |
| idd | supply current while receiving, 1.8 V, typical | at most 9 mA | 4.30 | - | - | - | extracted core + schematic | henfiber_rx | met |
| noise | input-referred noise current, integrated to 100 MHz, loop closed | at most 0.5 uA | 0.128 | 0.127 | 0.137 | 0.128 | extracted core + schematic | henfiber_rx | met |
| offset | share of 200 mismatch samples whose residual input offset is within 1 uA, untrimmed | at least 0.98 of 200 samples | - | 1.00 (0 C, 1.62 V), 1.00 (70 C, 1.62 V) | - | 1.00 (0 C, 1.62 V), 1.00 (70 C, 1.62 V) | extracted core + schematic | henfiber_rx | met |
| loop_pm | offset-cancellation loop phase margin | at least 55 deg | 86.1 | 86.4 | 86.3 | 85.8 | extracted core + schematic | henfiber_rx | met |
| loop_flow | low cutoff set by the offset-cancellation loop | 120 to 300 kHz | 193 | 167 | 142 | 257 | extracted core + schematic | henfiber_rx | met |
| ld_assert | average photocurrent at which light-detect asserts, untrimmed | 4 to 8 uA | 6.09 | 6.07 | 6.11 | 6.09 | extracted core + schematic | henfiber_rx | met |
| ld_hyst | light-detect hysteresis, assert less deassert | at least 1 uA | 1.52 | 1.55 | 1.55 | 1.47 | extracted core + schematic | henfiber_rx | met |
| tia_peaking | TIA closed-loop transimpedance peaking with the photodiode's capacitance (stability of the shunt loop) | at most 1 dB | 0.504 | 0.209 | 0.431 | 0.266 | extracted core + schematic | henfiber_rx | met |
| opamp_pm | offset op-amp phase margin in its integrator, loaded as in the receiver | at least 55 deg | 83.1 | 87.3 | 85.1 | 79.8 | extracted core + schematic | henfiber_rx | met |
| ld_loop_pm | phase margin of light detect's V-to-I follower loops, the worse of the two | at least 55 deg | 59.7 | 58.1 | 61.4 | 58.6 | extracted core + schematic | henfiber_rx | met |
| startup | time until the limiter's bias current is within 5 % of its settled value, after the supply reaches 90 % or en rises | at most 1 us | 0.413 | 0.705 | 0.140 | 0.318 | extracted core + schematic | henfiber_rx | met |
| model_eye | model's eye opening less the transistors', magnitude | at most 0.1 UI | 0.00732 | 0.0147 | 0.0159 | 0.00476 | model | henfiber_rx | met |
| model_sensitivity (stretch) | model: average photocurrent for a bit error rate of 1e-9 | at most 3 uA | 2.52 | 1.92 | 2.40 | 2.68 | model | henfiber_rx | met |
| ber150 (stretch) | bit errors in 254 bits at 150 Mb/s, 10 uA average, typical | at most 0 bits | 0 | - | - | - | extracted core + schematic | henfiber_rx | met |
| ctl_bench | clock cycles in which the controller's outputs differ from its reference model, fixed-seed random sequences | at most 0 | 0 | - | - | - | controller RTL, Icarus | henfiber_rx | met |
| ctl_reset | outputs of the controller that are unknown after reset | at most 0 | 0 | - | - | - | controller RTL, Icarus | henfiber_rx | met |
| ctl_route | routing, DRC and antenna violations left by the kit's stock OpenROAD flow | at most 0 | 0 | - | - | - | controller routed by the stock flow | henfiber_rx | met |
| ctl_slack_slow | worst setup or hold slack of the routed controller at the slow corner, 5 % derate | at least 0 ns | 0.673 | - | - | - | controller routed by the stock flow | henfiber_rx | met |
| ctl_slack_fast | worst setup or hold slack of the routed controller at the fast corner, 5 % derate | at least 0 ns | 0.218 | - | - | - | controller routed by the stock flow | henfiber_rx | met |
| sleep_current_tt | supply current from vdd asleep in the dark, reference pins apart, 1.8 V, typical | at most 100 uA | 86.1 | - | - | - | extracted core + schematic | henfiber_rx | met |
| sleep_current | supply current from vdd asleep in the dark, reference pins apart, every corner | at most 150 uA | 86.1 | 61.3 | 72.4 | 110 | extracted core + schematic | henfiber_rx | met |
| wake_ber | bit errors in bits 300 to 553 counted from light of 10 uA reaching a sleeping receiver | at most 0 bits | 0 | 0 | 0 | 0 | extracted core + schematic | henfiber_rx | met |
| wake_squelch | edges of dout while the receiver is asleep | at most 0 | 0 | 0 | 0 | 0 | extracted core + schematic | henfiber_rx | met |
| wake_valid_asleep | time valid is high while the receiver is asleep, the output cells' skew included | at most 1 ns | 0.0396 | 0.0622 | 0.0547 | 0.0269 | extracted core + schematic | henfiber_rx | met |
| wake_valid | compared bits after a wake during which valid is low | at most 0 bits | 0 | 0 | 0 | 0 | extracted core + schematic | henfiber_rx | met |
| ld_assert_asleep | 1 when the receiver was asleep just before light detect asserted on the ld bench's ramp | at least 1 | 1 | 1 | 1 | 1 | extracted core + schematic | henfiber_rx | met |
| offset_sigma | sigma of the residual input offset over 200 mismatch samples, untrimmed, at 1.62 V, 0 and 70 C | sigma at most 0.2 uA over 200 samples | - | 0.0942 (0 C, 1.62 V), 0.0987 (70 C, 1.62 V) | - | 0.133 (0 C, 1.62 V), 0.144 (70 C, 1.62 V) | extracted core + schematic | henfiber_rx | met |
| model_noise | transistors' input-referred noise at LA2 over the model's sigma, same band, 3 uA | 0.8 to 1.25 | 1.07 | 1.08 | 1.08 | 1.07 | model | henfiber_rx | met |
| ld_assert_mismatch | share of 200 mismatch samples whose light-detect assert lies within 4 to 8 uA | at least 0.98 of 200 samples | - | 1.00 | - | 1.00 | extracted core + schematic | henfiber_rx | met |
| ld_hyst_mismatch | share of 200 mismatch samples whose light-detect hysteresis is at least 1 uA | at least 0.98 of 200 samples | - | 1.00 | - | 1.00 | extracted core + schematic | henfiber_rx | met |
| dark_sink | spread of the offset sink's current in the dark over 200 mismatch samples, sigma over mean | sigma/mean at most 0.2 over 200 samples | - | 0.164 | - | 0.187 | extracted core + schematic | henfiber_rx | met |
| startup_settled | start-up runs that do not end within 5 % of the reference run in the conducting state | at most 0 | 0 | 0 | 0 | 0 | extracted core + schematic | henfiber_rx | met |
| powerup_ber | bit errors in 254 bits after a 300-bit window from the supply reaching 90 %, 1 us ramp with en tied high | at most 0 bits | 0 | 0 | 0 | 0 | extracted core + schematic | henfiber_rx | met |
| acquire_ber | bit errors in 254 bits after a 300-bit window from the light's arrival, en high and settled in the dark | at most 0 bits | 0 | 0 | 0 | 0 | extracted core + schematic | henfiber_rx | met |
| ber150_corners | bit errors in 254 bits at 150 Mb/s, 10 uA average, every corner | at most 0 bits | 0 | 0 | 0 | 0 | extracted core + schematic | henfiber_rx | met |
| eye150 | horizontal eye opening of the data output at 150 Mb/s, 10 uA average | at least 0.8 UI | 0.908 | 0.832 | 0.880 | 0.864 | extracted core + schematic | henfiber_rx | met |
| ber63 | bit errors over bits 300 to 553 at 63 uA average and 6 dB extinction (25.2 and 100.8 uA) | at most 0 bits | 0 | 0 | 0 | 0 | extracted core + schematic | henfiber_rx | met |
| eye63 | eye opening at 63 uA average and 6 dB extinction, the budget's 0.8 UI rather than the specification's 0.6 | at least 0.8 UI | 0.955 | 0.889 | 0.903 | 0.970 | extracted core + schematic | henfiber_rx | met |
| ber3 | bit errors over bits 300 to 553 at 3 uA average and 10 dB extinction (0.545 and 5.45 uA) | at most 0 bits | 0 | 0 | 0 | 0 | extracted core + schematic | henfiber_rx | met |
| core_peaking | closed-loop transimpedance peaking of each drawn TIA, with the photodiode's 7.6 pF at its input and LA1 as its load, extracted | at most 1 dB | 0.473, 0.508 | 0.151, 0.00892 | 0.377, 0.486 | 0.254, 0.260 | extracted core | rx_core | met |

Where a corner holds two figures, they are in the order that the bench prints them (core_peaking: signal TIA, then reference TIA). The offset figure is the share of samples within its limit at each temperature.

## Data rates

The same circuit carries 100 and 150 Mb/s, with no rate pin. The ber150 bench is the ber bench with the pattern at 150 Mb/s, and both compare bits 300 to 553 after en rises. The model's eyes are its periodic predictions at each rate from the parameters that the model bench fitted at the corner. Every figure is from the CI run of commit 9ee0f3b.

| Corner | Eye at 100 Mb/s | Eye at 150 Mb/s | Errors at 150 Mb/s | Model's eye at 100 Mb/s | Model's eye at 150 Mb/s |
|---|---|---|---|---|---|
| tt | 0.974 UI | 0.908 UI | 0 of 254 bits | 0.972 UI | 0.968 UI |
| ss_cold | 0.957 UI | 0.832 UI | 0 of 254 bits | 0.970 UI | 0.964 UI |
| ss_hot | 0.969 UI | 0.880 UI | 0 of 254 bits | 0.974 UI | 0.969 UI |
| ff_cold | 0.972 UI | 0.864 UI | 0 of 254 bits | 0.968 UI | 0.966 UI |

## Photocurrent range

The low end of the range is where the model predicts a bit error rate of 1e-9. It is highest at ff_cold, 2.68 uA, against the specification's stretch goal of at most 3 uA. The transistor run that bounds this figure is the model bench's record at 3 uA average with the receiver's own input-referred noise injected at pd as a seeded current, sized from the front end's .noise at the corner. It compares bits 30 to 156, so it can only show that the error rate at 3 uA is not far above 1e-2, and the model's 1e-9 rests on the model's noise. The ber3, ber, powerup and acquire benches run noiseless devices at 3 and 10 uA, and ber63 runs the link's strongest signal, 63 uA at 6 dB extinction (25.2 and 100.8 uA). None of them made an error in 254 bits at any corner. The same 63 uA at 10 dB extinction is recorded outside CI in doc/range.md ("Receiver at the link's strongest signal"), with the tree that it names.

| Corner | Model, error rate of 1e-9 at | 3 uA with the input noise, model bench | 3 uA, ber3 | 10 uA, ber | 10 uA, powerup_ber | 10 uA, acquire_ber | 63 uA at 6 dB, ber63 |
|---|---|---|---|---|---|---|---|
| tt | 2.52 uA | 0 of 127 bits wrong, eye 0.934 UI | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong, eye 0.955 UI |
| ss_cold | 1.92 uA | 0 of 127 bits wrong, eye 0.947 UI | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong, eye 0.889 UI |
| ss_hot | 2.40 uA | 0 of 127 bits wrong, eye 0.944 UI | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong, eye 0.903 UI |
| ff_cold | 2.68 uA | 0 of 127 bits wrong, eye 0.922 UI | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong, eye 0.970 UI |

## Acquisition and light detect

Each bit-error bench sends the pattern's bit 0 at a known moment (t0) and counts errors in bits 300 to 553. Acquisition is the time from t0 to the end of the last wrong bit, when every bit from bit 0 on is decided at the latency and sampling phase that the compared window found. It is 0 when no bit is wrong, and a whole number of UI otherwise. Bit 0 is sent at these moments:

- in the ber bench, when en rises at 0 with the light already on
- in the powerup bench, when the supply reaches 90 % of its 1 us ramp with en tied high
- in the acquire bench, when the light arrives at 4.2 us on a receiver enabled at 0 and settled in the dark, its clock held low so that it stays awake
- in the wake bench, when the light arrives at 9 us on a receiver that fell asleep after the dwell

Light detect's times come from another run, make ldtime on commit df95573, of the bench ldtime (design/range.toml, `make ldtime`). en rises at 0 in the dark with the clock running, the receiver falls asleep after the dwell, 10 uA of light arrives at 9 us and goes at 39 us, and each time runs from the light's step to ld's crossing of half the supply, so the assert is read asleep and the release awake. The light is the pattern's average without the pattern, since light detect reads the average through its taps.

| Corner | After en rises | After power-up | After light arrives | After light wakes it | ld asserted after light arrives | ld released after light goes |
|---|---|---|---|---|---|---|
| tt | 640 ns | 360 ns | 220 ns | 1800 ns | 1.63 us | 1.58 us |
| ss_cold | 1040 ns | 880 ns | 150 ns | 2010 ns | 1.71 us | 1.78 us |
| ss_hot | 880 ns | 640 ns | 290 ns | 2230 ns | 2.00 us | 1.91 us |
| ff_cold | 530 ns | 310 ns | 150 ns | 1570 ns | 1.43 us | 1.35 us |

## Sleep and wake

The receiver has three modes, which the controller sets from en, the power-on reset, ld and the host clock:

| Mode | Entered when | On | dout | valid |
|---|---|---|---|---|
| off | en low, or the supply under the power-on reset's threshold | nothing | low | low |
| awake | en and the reset released, or ld high while asleep | every block; the loop's preset runs as at en | live | high after 32 clocks from reset, 12 from a wake |
| asleep | ld low for the dwell of 128 clocks while awake | signal TIA at its sleep bias, light detect, the ibias diode, the power-on reset | low | low |

Asleep in the dark, its supply current from vdd divides as follows (in uA, from an operating point of the analog level with the schematic core, `signoff sim design/sleep.toml sleep_op`, the run that README.md names, with the reference pins' own currents apart):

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

The wake bench enables the receiver at 0 in the dark with the clock running, and the dwell puts it to sleep. Its supply current is read asleep over 8.5 to 9 us, and at 9 us PRBS7 at 10 uA arrives. The wake time runs from the light's arrival to the sleep line's fall, and the valid column counts the compared bits 300 to 553 during which valid was low. Every figure is from the CI run of commit 9ee0f3b.

| Corner | Supply current asleep | Asleep before the light | Wake | First right bit | Bits with valid low | dout edges asleep |
|---|---|---|---|---|---|---|
| tt | 86.1 uA | 3.76 us | 1626 ns | 1800 ns | 0 | 0 |
| ss_cold | 61.3 uA | 3.76 us | 1704 ns | 2010 ns | 0 | 0 |
| ss_hot | 72.4 uA | 3.76 us | 2004 ns | 2230 ns | 0 | 0 |
| ff_cold | 110 uA | 3.76 us | 1440 ns | 1570 ns | 0 | 0 |

## Plots

### Eye

![eye at dout and at the limiter output](plots/eye.png)

Both panels are from the CI run of commit 9ee0f3b, at ss_cold, the corner with the narrowest eye at dout (0.957 UI over bits 300 to 553). dout is from the ber bench, and the limiter's differential output is from the same record (henfiber_rx/spec/ber/ss_cold/ber.dat), bits 300 to 553. Each panel is centred on its own crossings, since dout lags the limiter by the output buffer's delay.

### Transimpedance

![transimpedance against frequency](plots/transimpedance.png)

The model bench made these curves at every corner (front_z.dat) in the CI run of commit 9ee0f3b. They run from the photodiode's terminal to the limiter output, with the offset loop closed at 10 uA.

### Input noise

![input-referred noise density](plots/noise.png)

The model bench made these densities at every corner (front_noise.dat) in the CI run of commit 9ee0f3b. They are referred to the photodiode's terminal.

### Bit error rate

![bit error rate against average photocurrent](plots/ber.png)

The curves are the model's at each corner, from the parameters that the model bench fitted (model.params) in the CI run of commit 9ee0f3b. The markers are transistor runs of the same run: the model bench's 3 uA record with the input noise injected (127 bits), and the noiseless ber3 and ber benches (254 bits). A run with no wrong bit at any corner is drawn at one bit as an upper bound, not a measured rate, and a corner with errors is drawn at its count.

### Offset

![residual input offset over mismatch](plots/offset.png)

The offset bench made these 200 mismatch samples at each condition in the CI run of commit 9ee0f3b. The dashed lines are the limit of 1 uA.

| Condition | Least | Greatest | Sigma | Within 1 uA |
|---|---|---|---|---|
| ss_cold, 0 C, 1.62 V | -0.24 uA | 0.31 uA | 0.094 uA | 200 of 200 |
| ss_cold, 70 C, 1.62 V | -0.25 uA | 0.33 uA | 0.099 uA | 200 of 200 |
| ff_cold, 0 C, 1.62 V | -0.32 uA | 0.45 uA | 0.133 uA | 200 of 200 |
| ff_cold, 70 C, 1.62 V | -0.32 uA | 0.50 uA | 0.144 uA | 200 of 200 |

### Light detect

![ld against the average photocurrent, up and down](plots/ld.png)

The ld bench made this ramp at tt in the CI run of commit 9ee0f3b, from 0 to 10 uA and back, at 10 nA/us across the thresholds. ld asserts at 6.09 uA and releases at 4.57 uA.

### Layout

![rx_core layout](rx_core_layout.png)

The drawn core is the picture that tools/layout_png.py made from build/layout/rx_core.gds (make layout-png), not a part of the run above.

## Not measured

- Bit errors of the whole receiver at average photocurrents other than 3, 10 and 63 uA, and at 10 dB extinction above 10 uA, in this run.
- Bit error rates below 1/254 on transistors, whose devices are silent in transient.
