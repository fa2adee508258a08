// The receiver's sleep controller. It keeps the receiver awake while light is detected and puts
// it to sleep once ld has stayed low for a dwell of DWELL clocks; light (ld high), en low or the
// power-on reset wake it again without a clock. valid rises once the offset loop has acquired,
// VALID clocks after reset or VALID_WAKE clocks after a wake, and falls as soon as the receiver
// leaves awake.
module rx_ctl #(
    // 128 clocks is 4.3 us at 30 MHz. Light detect must assert within that at 8 uA, so that
    // returning light keeps a working link awake: the sleep mode's shorter taps are needed for
    // it, since today's assert at 8 uA takes 7.9 to 12.0 us
    parameter int DWELL = 128,
    // 32 clocks after reset: 1.1 us at 30 MHz, past the loop's 1.04 us acquisition after en at
    // ss_cold
    parameter int VALID = 32,
    // 12 clocks after the dwell counter clears on a wake: 0.4 to 0.48 us, about twice the loop's
    // 0.23 us acquisition with the biases and light detect already running. Light detect takes
    // up to 2.0 us to assert, and valid must be high by bit 300 (3.0 us) after the light
    parameter int VALID_WAKE = 12
) (
    input  logic clk,
    input  logic por_n,
    input  logic en,
    input  logic ld,
    output logic awake,
    output logic sleep,
    output logic valid
);

    localparam int DWELL_BITS = $clog2(DWELL);
    localparam int VALID_BITS = $clog2(VALID);
    localparam logic [VALID_BITS-1:0] VALID_WAKE_START = VALID_BITS'(VALID - VALID_WAKE);

    logic reset_raw, wake_raw;
    logic [1:0] reset_pipe, wake_pipe, wake_sync_pipe;
    logic reset, wake_hold, wake_sync;
    logic [DWELL_BITS-1:0] dwell_count;
    logic [VALID_BITS-1:0] valid_count;
    logic dwell_done, valid_done;
    logic asleep, valid_flag;

    assign reset_raw = !por_n || !en;
    assign wake_raw = reset_raw || ld;

    // reset: asserted at once, released on the second clock
    always_ff @(posedge clk or posedge reset_raw)
        if (reset_raw) reset_pipe <= 2'b11;
        else reset_pipe <= {reset_pipe[0], 1'b0};
    assign reset = reset_pipe[1];

    // wake_hold clears the asleep flag with no clock, and stays high until ld has been low for
    // two clocks, so that its release is synchronous
    always_ff @(posedge clk or posedge wake_raw)
        if (wake_raw) wake_pipe <= 2'b11;
        else wake_pipe <= {wake_pipe[0], 1'b0};
    assign wake_hold = wake_pipe[1];

    // wake_hold rises between clocks, so the counters see it only through a synchroniser
    always_ff @(posedge clk or posedge reset)
        if (reset) wake_sync_pipe <= 2'b11;
        else wake_sync_pipe <= {wake_sync_pipe[0], wake_hold};
    assign wake_sync = wake_sync_pipe[1];

    // dwell: counts dark clocks while awake and holds at its last count while asleep
    assign dwell_done = &dwell_count;

    always_ff @(posedge clk or posedge reset)
        if (reset) dwell_count <= '0;
        else if (wake_sync) dwell_count <= '0;
        else if (!dwell_done) dwell_count <= dwell_count + 1'b1;

    // asleep is set only by the clocked dwell; every clear of it is asynchronous
    always_ff @(posedge clk or posedge wake_hold)
        if (wake_hold) asleep <= 1'b0;
        else asleep <= dwell_done && !wake_sync;

    // valid's delay restarts whenever the dwell has run out, from VALID - VALID_WAKE, so that a
    // wake waits VALID_WAKE clocks and only a reset clears it for the full VALID
    assign valid_done = &valid_count;

    always_ff @(posedge clk or posedge reset)
        if (reset) valid_count <= '0;
        else if (dwell_done && !wake_sync) valid_count <= VALID_WAKE_START;
        else if (!valid_done) valid_count <= valid_count + 1'b1;

    always_ff @(posedge clk or posedge reset)
        if (reset) valid_flag <= 1'b0;
        else valid_flag <= valid_done && !(dwell_done && !wake_sync);

    // outputs
    assign awake = por_n && en && !asleep;
    assign sleep = asleep;
    assign valid = valid_flag && awake;

endmodule
