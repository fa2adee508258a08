// The controller as ngspice's d_cosim runs it in Icarus. Icarus reports an output only when it
// changes, and d_cosim starts every output at 0, so an output that is unknown from time 0 would
// show as 0. The shell holds each output at 0 for the first picosecond, so that an unknown
// reaches the bridge as a change and shows as one.
module rx_ctl_cosim #(
    parameter int DWELL = 128
) (
    input logic clk, por_n, en, ld,
    output logic awake, sleep, valid
);

    logic started = 1'b0;
    logic awake_core, sleep_core, valid_core;

    rx_ctl #(.DWELL(DWELL)) core (
        .clk(clk),
        .por_n(por_n),
        .en(en),
        .ld(ld),
        .awake(awake_core),
        .sleep(sleep_core),
        .valid(valid_core)
    );

    initial #1ps started = 1'b1;

    assign awake = started ? awake_core : 1'b0;
    assign sleep = started ? sleep_core : 1'b0;
    assign valid = started ? valid_core : 1'b0;

endmodule
