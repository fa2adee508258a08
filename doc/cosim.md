# The sleep controller in SPICE

In a receiver transient the controller runs as its RTL in Icarus, inside ngspice's d_cosim
(spice/rx_ctl.spice). A kit standard cell on transistors stands at every pin, so the analog
blocks see real gate inputs and real drivers, and no XSPICE bridge touches an analog node. For a
check of the timing, the flow's gate-level netlist on the kit's transistors can take its place
(rx_ctl_gates, written by `make ctl-gates`), with the same pins in the same order.

| Stage | Element | Setting |
|---|---|---|
| clk in | sky130_fd_sc_hd__clkbuf_1 | the kit's clock buffer, for balanced edges |
| por_n, en, ld in | sky130_fd_sc_hd__buf_1 | |
| to logic | adc_bridge | one threshold at vdd/2, 10 ps |
| logic | d_cosim, simulation="ivlng" | build/cosim/rx_ctl.vvp (`make cosim`), outputs 0.5 ns after their cause |
| from logic | dac_bridge | 0 and vdd, an unknown at vdd/2, 100 ps edges |
| awake, sleep, valid out | sky130_fd_sc_hd__buf_2 | |

The adc_bridge has no band between its two thresholds, because Verilog takes 0 to x and x to 1 as
two rising edges, and a band would clock every flop twice on each edge of clk. The RTL sets no
timescale, so `make cosim` compiles it with 1 ns / 1 ps: in Icarus's default unit of 1 s, ivlng
never advances. A run can hold one d_cosim instance and one analysis, because Icarus's runtime
is one library with global state.

## Sleep and wake

design/cosim_sequence.spice drives both controllers the same way: a 25 MHz clock through
50 Ohm with 1 ns edges, por_n and then en rising with ld high, ld falling for the dwell, the
clock stopped while ld wakes the receiver, the clock back, and en falling. Every output carries
20 fF. A clock count includes the first clock edge after the event.

| Figure | Expected from the RTL | RTL under d_cosim | Gate level |
|---|---|---|---|
| awake after en (ns) | at once | 0.87 | 0.59 |
| valid after the reset's release (clocks) | VALID + 2 = 34 | 34 | 34 |
| sleep after ld falls (clocks) | DWELL + 4 = 132 | 132 | 132 |
| awake falling after sleep rises (ns) | 0 | 0.005 | -0.006 |
| valid falling after awake (ns) | 0 | 0 | 0.032 |
| clock pin while stopped (V, highest) | 0 | 1.1e-9 | 4.6e-8 |
| awake after ld rises, no clock (ns) | at once | 0.91 | 1.33 |
| sleep falling after ld rises, no clock (ns) | at once | 0.92 | 1.19 |
| valid after the clock returns (clocks) | VALID_WAKE + 2 = 14 | 14 | 14 |
| awake falling after en falls (ns) | at once | 1.04 | 0.59 |
| valid falling after en falls (ns) | at once | 1.04 | 0.69 |

The clock counts agree exactly, and every row of design/cosim.toml is met. The RTL's single
output delay lands within 0.14 ns of the gate level on the clocked paths, where a clock edge
reaches the pins in 0.87 to 0.90 ns under d_cosim and in 0.76 to 0.82 ns at the gate level. On
the asynchronous paths the two differ by up to 0.45 ns either way, because a wake goes through
two flops' set and reset and en low through two gates only.

Figures from `signoff sim design/cosim.toml cosim --corner tt -j 1 --out build/cosim_run/rtl`
and `signoff sim design/cosim.toml cosim_gates --corner tt -j 1 --out build/cosim_run/gates` on
commit 105bc77, with the flow's netlist from `bash flow/run.sh` on the same commit.

## Start-up

The RTL's flops hold x until a reset edge reaches them. d_cosim holds its outputs at 0 until the
first transient step, so at the operating point every output is 0, whatever the inputs. From the
first step on, the RTL's own values appear (design/cosim_start.spice, clock stopped, read at
20 ns):

| Case | RTL under d_cosim, bridge | RTL, pin | Gate level, operating point and 20 ns |
|---|---|---|---|
| en low | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| por_n low | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| en, por_n, ld high | 1, 0, x | 1, 0, 1 | 1, 0, 0 |
| en, por_n high, ld low | x, x, x | 1, 1, 1 | 1, 0, 0 |

Outputs are listed as awake, sleep and valid. With en or por_n low the reset's rising edge is
seen at time 0 and everything is defined. With both high no reset edge comes, and the counters
clear only by reset or by a wake followed by a full dwell, so a running clock alone does not
resolve the unknowns. dac_bridge drives an x at vdd/2, and a buf_2 reads vdd/2 as a 1, so at the
pin an unknown looks like a 1. The transistor flops settle at the operating point to awake,
neither asleep nor valid. A deck with the RTL must therefore start with por_n or en low, as the
receiver's power-on reset does.

rtl/rx_ctl_cosim.sv, the shell that `make cosim` compiles around rx_ctl, holds every output at 0
for the first picosecond. Icarus reports an output only when it changes, and an output that is
x from time 0 never changes, so without the shell an unknown would show as a 0
(doc/failures/cosim-hidden-unknown.md).

Figures from `signoff sim design/cosim.toml cosim_start cosim_start_gates --corner tt --at
start=1,2,3,4 -j 1 --out build/cosim_run/start` on commit 457744b.

## Cost

| Run | Devices | signoff sim, CPU s | ngspice alone, s |
|---|---|---|---|
| cosim (RTL, 9.6 us) | 7 kit cells, 34 MOSFETs | 4.8 | 3.9 |
| cosim_gates (9.6 us) | 77 kit cells, 1074 MOSFETs | 254 | 253 |
| cosim_start, four cases | | 2 | |
| cosim_start_gates, four cases | | 44 | |

The gate level costs about 65 times the RTL's transient. The signoff sim column is the user and
system time of the command. The ngspice column is ngspice's own "Total elapsed time", since this
ngspice prints no CPU time for `rusage totalcputime`, and equals its CPU time on a machine that
is not oversubscribed. Both decks set trtol=1, which XSPICE sets for itself anyway and which
the gate level needs to resolve its cells' edges (doc/failures/gate-level-edge-steps.md).
