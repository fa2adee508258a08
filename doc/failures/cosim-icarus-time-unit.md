# The controller under d_cosim never advanced

With rtl/rx_ctl.sv compiled as it stands, the cosim deck's outputs never left 0 and every edge
measure found nothing. The file sets no timescale, so Icarus runs in its default unit of 1 s,
and ivlng advances Icarus only by whole units of that size: no transient step ever reached one.
`make cosim` now compiles with a command file that sets 1 ns / 1 ps, and the RTL is unchanged.
