* rx_ctl: the sleep controller's RTL in Icarus under d_cosim, with a kit cell at every pin

* `make cosim` compiles the RTL into build/cosim/rx_ctl.vvp, and signoff puts the project's
* root for $ROOT. Icarus's runtime is one library with global state, so a run holds one d_cosim
* instance at the most and one analysis (a transient, whose first point is the operating point).
*
* Start-up. d_cosim holds its outputs at 0 until the first transient step, so at the operating
* point awake, sleep and valid are low whatever the inputs. From the first step on, with the
* clock stopped:
*   en low or por_n low: awake, sleep and valid 0, because the reset's rising edge is seen
*   en, por_n and ld high: awake 1 and sleep 0, valid unknown
*   en and por_n high, ld low: awake, sleep and valid unknown
* The RTL's counters clear only by reset, or by a wake and a full dwell, so a clock alone does
* not resolve these unknowns, and a deck starts with por_n or en low. dac_bridge drives an
* unknown at vdd/2, which buf_2 reads as a 1, so only the bridge's own node (awake_out and so
* on) shows it.
.subckt rx_ctl clk por_n en ld awake sleep valid vdd vss

* input cells
* The host clock enters through the kit's clock buffer for its balanced edges, and the other
* inputs through buf_1.
xclk clk vss vss vdd vdd clk_in sky130_fd_sc_hd__clkbuf_1
xpor por_n vss vss vdd vdd por_n_in sky130_fd_sc_hd__buf_1
xen en vss vss vdd vdd en_in sky130_fd_sc_hd__buf_1
xld ld vss vss vdd vdd ld_in sky130_fd_sc_hd__buf_1

* to logic
* One threshold at vdd/2 leaves no unknown band on a cell's edge. A band would clock every
* flop twice, because Verilog counts 0 to x and x to 1 as two rising edges. The input cell
* already carries the pin's delay on transistors, so the bridge adds only 10 ps.
ain [%vd(clk_in vss) %vd(por_n_in vss) %vd(en_in vss) %vd(ld_in vss)]
+ [clk_d por_n_d en_d ld_d] rx_ctl_sense
.model rx_ctl_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* the RTL
* The RTL has no delays, so d_cosim gives its outputs 0.5 ns, about a flop and a gate of the
* flow's netlist at tt.
* Its .model line, rx_ctl_rtl, stands in spice/rx_ctl_rtl.spice, which a deck includes beside
* this file, so that the ld bench can name a build with a shorter dwell.
acosim [clk_d por_n_d en_d ld_d] [awake_d sleep_d valid_d] rx_ctl_rtl

* from logic
* 100 ps edges, as a small cell drives a short wire
aout [awake_d sleep_d valid_d] [%vd(awake_out vss) %vd(sleep_out vss) %vd(valid_out vss)]
+ rx_ctl_drive
.model rx_ctl_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* output cells
xawake awake_out vss vss vdd vdd awake sky130_fd_sc_hd__buf_2
xsleep sleep_out vss vss vdd vdd sleep sky130_fd_sc_hd__buf_2
xvalid valid_out vss vss vdd vdd valid sky130_fd_sc_hd__buf_2
.ends rx_ctl
