Design review
=============

This is the project's table for the findings of "Design review of the henfiber-rx plan" (all
rows). Each row gives the failing case, its severity, the fix and the bench or run that covers
it. Rows 11 to 13 came from the first-cut simulations and change the plan, so they carry the
same fields. Rows C1 and C2 are further cases against the plan, each answered by its own row.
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
     - For about 250 ns after en rises, ctl is held at a replica sink's gate, both op-amp
       inputs at the limiter's common mode, and the op-amp's output stage off (rx_ocl,
       rx_opamp).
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
     - A 10 uA pfet pedestal into pdref.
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
     - not run yet: there is no whole-receiver run at 63 uA. The 0.14 V came from a DC sweep
       of the TIA alone at ss_cold, a scratch deck that is not committed.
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
