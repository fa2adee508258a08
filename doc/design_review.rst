Design review
=============

This is the project's table for the findings of "Design review of the henfiber-rx plan" (all
rows). Each row gives the failing case, its severity, the fix and the bench or run that covers
it. Rows 11 to 13 came from the first-cut simulations and change the plan, so they carry the
same fields. Rows C1 and C2 are further cases against the plan, each answered by its own row.
Rows R1 to R8 are the findings of the section "Review of the first cut" of the same document,
rows F1 to F5 those of its section "Review of the finished receiver", rows S1 to S6 those of its
section "Review of the sleep-mode plan", and rows G1 to G7 those of its section "Review of the
strong-light loop". The sleep mode is built, with the controller in every whole-receiver
transient, and row S5 stays open until every block is drawn.
Figures in the failing cases of rows 11 to 13 come from first-cut runs of the benches before
their fixes; the figures after the fixes are those of the sign-off run in README.md, Results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The photodiode's anode is the substrate, so its current leaves pd. A sink at pd adds to
       it and the loop can only grow the imbalance.
     - serious
     - The sink draws from pdref (rx_ocl).
     - ber at every corner, and the sign of the loop bench's phase margin
   * - 2
     - ber with en rising and light present. ctl starts at vss and takes 4 to 6 us to reach
       the sink's V_GS, past bit 300.
     - serious
     - For about 0.5 us after en rises and the bias is good, the op-amp follows a replica
       sink's gate, with inn tied to ctl and inp to the replica, so that ctl starts in the
       sink's linear range with C_int empty (rx_ocl; row R1).
     - ber at every corner, which starts from en rising
   * - 3
     - A five-transistor D2S needs 10 to 37 mV at LA3 to reach the inverter threshold, and at
       ff_cold cannot pull below it.
     - serious
     - A resistively loaded preamplifier and a symmetric OTA whose output trips at balance,
       gated by en (rx_obuf).
     - offset over 200 samples at four conditions, and ber at ff_cold
   * - 4
     - A mirror of the sink current carries the front end's offset over R_F, so light detect
       would sit at 6 uA plus or minus 2 to 6 uA.
     - serious
     - Light detect reads the DC voltage across the signal R_F through filtered taps and a
       V-to-I stage matched to R_F (rx_ldet).
     - ld at every corner, and rows ld_assert_mismatch and ld_hyst_mismatch
   * - 5
     - With fixed limiter tails the low cutoff spreads 3.3 to 1 over corners and crossings.
     - serious
     - Constant-gm bias on res_high_po with a level-sensitive start-up (rx_gmbias).
     - loop at every corner, startup at every corner
   * - 6
     - The sink only draws current, so an offset of one sign loses lock.
     - serious
     - A pfet pedestal into pdref, 10 uA at first and 14 uA since row R2.
     - offset over 200 samples, ld sweeps from the dark
   * - 7
     - LA1's lvt pair leaves its tail in triode below the TIA's 0.7 V output.
     - serious
     - See row 11.
     - ber at ss_cold
   * - 8
     - At 63 uA average the TIA's load enters triode at ss_cold and R_S drops 0.43 V.
     - minor (no row)
     - R_S is 3.5 kOhm (0.3 V at 75 uA and the high resistor corner). The TIA's load keeps
       0.14 V of V_SD at the '1' level of 63 uA at ss_cold, short of the 0.2 V budget.
     - ber63 in `make range` (doc/range.md, on commit e630244): the whole receiver at 63 uA
       average at the four corners, 0 errors and an eye of 0.67 to 0.79 UI. On the ones the
       signal TIA's load keeps 0.18 V of V_SD at ss_cold and at least 0.25 V elsewhere. The
       limited limiter output makes the offset loop null its duty cycle, so the sink settles
       at 40 to 53 uA and the full 75 uA case was not reached. The earlier 0.14 V came from a
       DC sweep of the TIA alone at ss_cold, a scratch deck that is not committed.
   * - 9
     - A probe at the op-amp output opens the op-amp's own loop through C_int.
     - minor
     - The loop bench probes the gate line after C_int, and the opamp bench probes the op-amp's
       inverting input with the rest of the integrator in place.
     - loop and opamp benches
   * - 10
     - At ff, 70 C, 1.62 V the transimpedance falls with a fixed-current limiter.
     - minor
     - Worked at the lowest transimpedance; the constant-gm bias holds the limiter gain.
     - offset at ff, 70 C
   * - 11
     - The gm/ID tables give nfet_01v8_lvt at gm/ID 20 a V_GS of 0.68 V at ss_cold, against a
       TIA output of 0.69 V, so LA1's tail has no headroom at all.
     - serious
     - LA1 takes the TIA's gain node (M1's drain, 1.1 to 1.35 V), and all three limiter stages
       are one nfet_01v8 design.
     - ber at ss_cold
   * - 12
     - Limiter pair and constant-gm core at L = 0.15 um: the chain's gain moves 3.4 dB from tt
       to ff_cold and the low cutoff spreads 3.5 to 1.
     - serious
     - Both at L = 0.5 um, where the chain stays within 0.5 dB.
     - loop at every corner
   * - 13
     - Long pfet_01v8_lvt devices (L = 4 um) need 1.0 V of V_SG at ss_cold. The op-amp's pair
       fell into triode and the loop's low cutoff dropped to 72 kHz.
     - serious
     - Mirrors and pedestal at L = 1 um.
     - loop and opamp at ss_cold
   * - C1
     - Light-detect threshold is never checked with mismatch, though 1 mV of offset moves it
       by 1 uA.
     - serious
     - Rows ld_assert_mismatch and ld_hyst_mismatch: at least 98 % of 200 fixed-seed samples
       at ss_cold and ff_cold within the limits.
     - ld bench over mismatch
   * - C2
     - The start-up row passes when the constant-gm bias never starts, if the settled value
       is taken from the end of the same run.
     - serious
     - The start-up circuit is level sensitive. The startup bench takes its reference from a
       separate run whose core is pulled into conduction and released, and row
       startup_settled fails when the ramp or the enable run does not end within 5 % of it.
     - startup at every corner, and the planted fault tests/faults/gmbias_no_startup.patch,
       which removes the start-up pull-down and must fail startup_settled
   * - R1
     - Power-up with en tied high. The ctl preset timed out while the bias was still rising,
       and the loop acquired only about 5.5 us after the supply ramp began.
     - serious
     - rx_ocl holds the preset's timer reset until a bias-good signal rises (1.27 V at ff_cold
       to 1.42 V at ss_cold), keeps the op-amp in a closed loop on the replica's gate
       through the 0.5 us preset, and opens the sink's return with en low
       (doc/failures/preset-timer-supply-ramp.md, preset-end-ctl-step.md,
       sink-on-with-en-low.md). Before the fix the powerup bench gave 63 wrong bits at tt
       and 93 at ss_cold.
     - row powerup_ber (bench powerup): a 1 us supply ramp with en tied to the supply and
       PRBS7 at 10 uA running, zero errors over bits 300 to 553 counted from the supply
       reaching 90 %, at every corner
   * - R2
     - Lock in the dark. Each TIA had its own load-bias mirrors (8 and 5 um2), and the dark
       sink current spread with a sigma of about 4.5 uA over 200 samples, so about 1 % of dice
       ran the 10 uA pedestal dry.
     - serious
     - Both TIAs take their load and follower bias from one reference (rx_tia_bias), the
       followers grew to 48 um2, and the pedestal to 14 uA (doc/failures/dark-lock-tia-bias.md).
     - row dark_sink (bench dark): sigma over mean of the dark sink current at most 0.2 over
       200 samples at ss_cold and ff_cold; row acquire_ber (bench acquire): en high and
       settled in the dark, then PRBS7 at 10 uA, zero errors over bits 300 to 553 counted from
       the light's arrival, at every corner
   * - R3
     - Light detect read R_F through the rfo net, which also carries the follower's 0.3 mA, so
       a drawn wire in the shared path would move the assert point.
     - serious (at layout)
     - The light-detect taps (0.93 MOhm each) are part of rx_tia and start at R_F's own
       contacts in the drawn core. tapo and tapi leave the core as ports of their own.
     - LVS of rx_core (signoff/rx_core.toml) with the tap nets, and ld on the extracted core
   * - R4
     - The sink's gm follows its current, so the low cutoff moves with the photocurrent, and
       the loop bench ran at 10 uA only.
     - minor
     - Recorded, not changed. The loop bench takes the light as a parameter. At ss_hot the
       low cutoff is 111 kHz at 0 uA and 119.5 kHz at 3 uA, and at ff_cold 312 kHz at 63 uA,
       all three outside 120 to 300 kHz, with at least 84.7 deg of margin everywhere
       (doc/crossings.md, on commit e630244).
     - loop at 0, 3 and 63 uA at ss_hot and ff_cold, in `make crossings`
   * - R5
     - The opamp bench forced ctl to the common mode less 0.72 V, while the receiver's ctl
       moves with the corner.
     - minor
     - The opamp bench runs the whole receiver with the offset loop closed and opens both
       op-amp inputs at their gates, half the test signal on each
       (doc/failures/opamp-probe-one-input.md).
     - row opamp_pm on the receiver's own operating point
   * - R6
     - The flipped followers of light detect's V-to-I stage are feedback loops with no
       stability run. As first built they had 30 to 49 deg of margin.
     - serious (check)
     - rx_ldet is split into followers and comparator, so the ldloop bench can open each
       follower loop at its sink's gate. The tap filter capacitor doubled to 6.4 pF
       (doc/failures/ldet-follower-loop-margin.md).
     - locked row ld_loop_pm (bench ldloop), the worse of the two loops
   * - R7
     - tools/corner_header.py and tools/blocks/ formed a second runner beside the sign-off
       command.
     - serious (process)
     - Both are removed. `make tables` runs plain decks through `signoff sim
       design/tables.toml`, and the crossings run through `signoff sim design/crossings.toml`.
     - make tables, make crossings
   * - R8
     - A false ld pulse could appear while en rises in the dark.
     - minor
     - None needed. ld peaks at 0.7 to 2.4 uV at the four corners (bench ldenable,
       doc/crossings.md); no mismatch run was made.
     - ldenable at the four corners, in `make crossings`
   * - F1
     - model_eye could not fail. The transistors' record was noiseless and settled, so its eye
       was about 0.97 UI from deterministic jitter alone, and a model that predicted 1.0 UI at
       every corner would have erred by 0.03 UI. The record was the model bench's own bits 30
       to 156, not the ber bench's window (0.972 against 0.964 UI at ss_hot), and no
       transistor run stood against the model's sensitivity.
     - serious
     - The model bench compares the model with three transistor records of its own: the ber
       bench's record from en rising (bits 300 to 553), 150 Mb/s, and 3 uA average with a
       seeded noise current sized from the front end's .noise, fed through the model as the
       same sequence. model_eye takes the worst of the three (doc/model.md). A planted slip,
       the photodiode's pole taken in rad/s, gave eye_error_ui 0.964 at tt on the bench.
     - model_eye at every corner; the fault tests/faults/model_pole_in_rad.patch aimed at it
   * - F2
     - 63 uA average at 6 dB extinction. LA3 is fully switched, so the loop nulled its duty
       cycle and the sink settled at 51 to 64 uA instead of about 76 uA. The eye was 0.753,
       0.613, 0.633 and 0.826 UI at tt, ss_cold, ss_hot and ff_cold, with no errors.
     - serious
     - The integrator takes LA2's output, which is still linear there. R_int fell from 0.9 to
       0.29 MOhm for the stage of gain left out, and the sink and its replica grew from 8 to
       24 um so that ctl stays under 1.2 V at 77 uA
       (doc/failures/strong-light-duty-cycle.md). LA3's and the output buffer's offsets now
       count, so the offset's sigma over its four conditions rose from between 0.07 and 0.13 uA to
       between 0.23 and 0.36 uA, and 198 of 200 samples stay within 1 uA at ff, 70 C, where
       196 are needed.
     - rows ber63 and eye63 (at least 0.8 UI) at every corner; ber63_10db in `make range`
   * - F3
     - The preset's replica was fed 20 uA, but at the 10 uA point the sink also carries the
       14 uA pedestal, so the loop started 6 uA off.
     - minor
     - The replica is fed 24 uA (doc/failures/replica-without-pedestal.md).
     - row ber3 (bench ber3, 3 uA average at 10 dB extinction) at every corner
   * - F4
     - The powerup bench fed ibias and idet from fixed sources while the supply ramped.
     - minor
     - The bench's references ramp with the supply and give out as their pins near it.
     - row powerup_ber at every corner
   * - F5
     - The copy cascodes of light detect differ in size with no reason given.
     - minor
     - None needed. At 6 uA the two sides carry 2.4 to 2.7 and 5.3 to 5.6 uA, and each
       cascode is sized for the follower input's V_GS at its own current, so each copy's drain
       sits within 3 mV of its feedback sink's at the four corners. The reason stands beside
       the devices.
     - `signoff sim design/ldet_op.toml ldet_op` at the four corners
   * - S1
     - The controller left off only through en. In powerup (en tied to the ramping supply) its
       flops never see a reset, can start asleep, and dout stays squelched until ld asserts 6.6
       to 9.6 us later. Benches that start from an operating point with en high have no defined
       state, and en high with no clock would hold the receiver off.
     - serious
     - rx_ctl takes a power-on reset (por_n) beside en, from rx_por, a supply detector like the
       offset loop's bias good that releases at 1.09 to 1.31 V (design/por.spice). Its reset
       state is awake with every counter cleared, the asleep flag is set only by the clocked
       dwell and cleared as a level by en low, por_n low or ld high, and awake needs no clock.
       Every deck with the controller starts with en low or from a supply ramp. Benches that
       start settled with en high, or in which no logic acts, use the analog level with its
       mode lines from kit cells, since d_cosim holds the outputs at 0 at the operating point
       and the RTL's flops stay unknown without a reset (doc/cosim.md).
     - rows ctl_bench (every state code started without reset), ctl_reset and powerup_ber with
       the controller in (0 bits at every corner in the CI run of commit 45f0d20)
   * - S2
     - Light detect asserts 6.6 to 9.6 us after 10 uA arrives, so a sleeping receiver wakes after
       the 300-bit window has ended.
     - serious
     - Taps of 33 kOhm, and light detect's feedback sinks, copies and flip mirrors at W/L 16, so
       that it asserts 1.44 to 2.00 us after 10 uA reaches a sleeping receiver (the wake bench's
       wake_ns), against the plan's 1.5 us, which ss_cold and ss_hot miss by up to 0.5 us
       (doc/failures/light-detect-slow-asleep.md). valid waits 12 clocks after a wake rather
       than 32 (doc/failures/valid-late-after-wake.md). ld_loop_pm is read awake and asleep, on
       both followers.
     - rows wake_ber, wake_valid, wake_squelch and wake_valid_asleep at every corner, and
       ld_loop_pm (58.1 to 61.4 deg)
   * - S3
     - What the plan keeps on in sleep already draws about 103 uA at tt before the signal TIA.
     - serious
     - Light detect's bias straight from the ibias diode, rx_bias's PMOS reference and the
       pedestal off, a sleep reference of 0.6 uA for the signal TIA alone, the reference TIA's
       load switched off and its output pulled down (doc/failures/reference-tia-follower-asleep.md).
       The branch-by-branch table in README.md (Sleep mode) closes at 82.0 uA at tt and 56.7 to
       106.7 uA at the corners.
     - rows sleep_current_tt and sleep_current (86.1 uA at tt, 61.3 to 110.1 uA over the corners)
   * - S4
     - Whole-receiver transients cost about 60 CPU-s a simulated microsecond, and a gate-level
       controller on transistors would add about 900 MOSFETs to every transient.
     - serious
     - The controller's RTL runs in Icarus under d_cosim with kit cells at its pins, the clock
       runs only where the controller acts (held low in acquire and ber3), the ld bench uses a
       build with a dwell of 4 clocks, and the wake and ld decks take a larger step after a
       recorded comparison (doc/step-study.md, The sleep mode). The gate-level netlist on kit
       transistors runs once through a sleep and a wake at tt, outside CI (`make wake-gates`).
     - the CPU table of the CI run in README.md; CI is over its budget of 150 CPU-minutes
       (row G7)
   * - S5
     - Drawing the receiver as one extracted cell would hide the nets that the loop, opamp and
       ldloop benches open.
     - serious
     - Open: the receiver beyond the core is not drawn yet.
     - the drawn-receiver configurations, once they are built
   * - S6
     - The dwell rule cannot be met as written, because ld's assert delay grows without bound
       near the threshold; the ld rows compare assert asleep with release awake; the pedestal
       was missing from what sleep turns off; the drawn core must change with the TIA's sleep
       bias.
     - minor
     - The dwell is named against 8 uA: light detect asserts 3.26 to 3.87 us after en with 8 uA
       on (`signoff sim design/range.toml ldtime8` on the working tree of commit 72c884f),
       under the 4.27 us of 128 clocks at 30 MHz. The ld bench reads its assert asleep and its
       release awake with the controller acting. The pedestal's mirror opens with awake. The
       core's layout script follows the new schematic, and signoff/rx_core.toml ends in SIGNOFF
       PASS.
     - ld_assert, ld_hyst, their mismatch rows and ld_assert_asleep; dark_sink and offset again
   * - G1
     - The offset row at ff_cold, 1.62 V, 70 C with the loop on LA2's output. LA3's offset, the
       output buffer's and the op-amp's reach the input through about 10 kOhm, so the residual
       offset's sigma was 0.231, 0.252, 0.320 and 0.360 uA at ss 0 C, ss 70 C, ff 0 C and ff
       70 C (commit 8f73154), and 198 of 200 samples held 1 uA at ff, 70 C against 196 needed.
       Removing one group's mismatch at a time showed the op-amp's lvt mirror (w=8 l=1) with two
       thirds of the variance, then LA3's loads and the output buffer.
     - serious
     - The op-amp's mirror is w=20 l=4 (the drawn core changes with it), and LA3 is a cell of
       its own, rx_la_out, with loads of w=5.73 l=21.7 and its pair doubled to w=72
       (doc/failures/offset-margin-loop-on-la2.md). The sigma is 0.099, 0.105, 0.141 and
       0.153 uA at the four conditions, with every sample within 1 uA, and the worst eye63 and
       eye150 are 0.890 and 0.942 UI (`signoff sim signoff/henfiber_rx.toml offset ber ber63
       ber150`, commit f0b4dda). The wider LA3 moves the startup figure, which reads LA3's
       output common mode: after en rises it settles within 5 % only once the preset ends,
       0.41 us at tt and 0.65 us at ss_cold against 0.035 and 0.047 us before (`signoff sim
       signoff/henfiber_rx.toml startup`, commit b9ff50e), still inside the 1 us limit.
     - offset, and the row offset_sigma (at most 0.2 uA) on the same 800 runs
   * - G2
     - The model's own noise met no transistor run. The noisy comparison fed the same injected
       waveform to both sides, so a model whose sigma was halved passed model_eye unchanged
       while its sensitivity moved by 3 dB.
     - serious
     - The bench model_noise holds the model's sigma, taken over the injected noise's band
       (1.67 to 500 MHz, without shot noise), against the rms at LA2's output of a noisy 3 uA
       record less its noiseless twin, referred to the input by the fitted gain to LA2
       (doc/model.md). The ratio is 1.069, 1.076, 1.071 and 1.071 at tt, ss_cold, ss_hot and
       ff_cold, and 2.138 at tt with the planted slip, which leaves model_eye at 0.0138 UI
       (`signoff sim signoff/henfiber_rx.toml model_noise`, commit ae777d9 and a patched copy).
     - row model_noise at every corner; the fault tests/faults/model_sigma_halved.patch aimed
       at it
   * - G3
     - The low cutoff over light with the loop on LA2 is 118 kHz at 0 uA at ss_hot and about
       320 kHz at 63 uA at ff_cold, outside 120 to 300 kHz, and the crossings record held the
       old loop's figures.
     - minor (the specification sets the row at 10 uA)
     - Recorded, not gated. On the tree of commit f08bde3 the loop's
       low cutoff is 118.4 kHz at 0 uA at ss_hot and 320.6 kHz at 63 uA at ff_cold, both
       listed as misses in doc/crossings.md, and 127.7 and 229.9 kHz at 3 uA at those corners.
       At the crossings it is 179 to 225 kHz at 10 uA. At 63 uA average there are no errors, with an eye of
       0.890 to 0.967 UI at 6 dB extinction and 0.861 to 0.962 UI at 10 dB (doc/range.md).
     - `make crossings` (doc/crossings.md), `make range` (doc/range.md)
   * - G4
     - The wider replica lowers the preset's common mode, leaving 0.1 to 0.16 V across the
       op-amp's tail during the preset at ff_cold.
     - minor
     - None needed. The startup bench prints the tail's least V_DS during the preset after en
       rises: 0.173, 0.167, 0.189 and 0.191 V at tt, ss_cold, ss_hot and ff_cold, over a preset
       of 0.41, 0.50, 0.51 and 0.33 us (`signoff sim signoff/henfiber_rx.toml startup`, commit
       b9ff50e).
     - figure opamp_tail_vds_min of the startup bench at every corner
   * - G5
     - The step study ran at tt and ss_hot only, where dout's edges are slowest.
     - minor
     - ff_cold is added. With it, four of the six bit-error benches failed the doubled largest
       step (eye moved by 0.0057 to 0.0073 UI, or acquire stopped at tt) and stayed at 100 ps with
       KLU, ber150 takes 132 ps with KLU, and ber3 keeps its deck (doc/step-study.md). A third
       study at tt, ss_hot and ff_cold moved those four to 150 ps, which held.
     - doc/step-study.md
   * - G6
     - Asleep, the op-amp is off and ctl floats toward vdd, so the sink would draw at full gate
       drive if its switch opened with en alone.
     - minor (sleep mode)
     - rx_ocl is enabled by awake, so the sink's switch (and its replica's) opens asleep as well
       as with en low, and the preset at every wake sets ctl afresh.
     - rows wake_ber and sleep_current at every corner
   * - G7
     - CI took 245 CPU-minutes on 8 cores, so on a 2-core machine it would run past its 120
       minutes.
     - serious (process)
     - KLU in the transient decks, ber150 at a doubled step, light detect's ramp slow only across
       its thresholds, the offset deck over one triangle period, and the model bench on a
       settled record brought it to 186 CPU-minutes (CI run of commit 649c4fe). Every
       whole-receiver bench now simulates the extracted core with its parallel fingers merged
       into kit devices with m, which keeps the per-finger figures, and ber, powerup, acquire,
       ber63 and the model's records take 1.5 times their largest step (doc/step-study.md). The
       CI run of commit 0c4667a took 91 CPU-minutes and 19.2 min wall on 8 cores, with the
       controller's benches in. Open again with the sleep mode: the CI runs of commits 45f0d20
       and 9ee0f3b took 152.5 and 172.8 CPU-minutes and 27.5 and 31.7 min wall (README.md, CPU).
     - the per-bench CPU table of the CI run in README.md
