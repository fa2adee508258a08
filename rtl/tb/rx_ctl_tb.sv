`timescale 1ns / 1ps

// rx_ctl against a behavioural model, under random sequences and from every state code
module rx_ctl_tb;

    localparam int DWELL = 128;
    localparam int VALID = 32;
    localparam int VALID_WAKE = 12;
    localparam int SEED = 7321;
    parameter int ACTIONS = 900;
    localparam int SETTLE_EDGES = 8;
    parameter int SEGMENT_EDGES = 16;
    localparam int SHOWN_FAILURES = 10;
    localparam realtime SLOT = 20.0;
    localparam realtime NEVER = -1.0e9;

    logic clk, por_n, en, ld;
    logic awake, sleep, valid;

    rx_ctl #(.DWELL(DWELL), .VALID(VALID), .VALID_WAKE(VALID_WAKE)) dut (
        .clk(clk), .por_n(por_n), .en(en), .ld(ld), .awake(awake), .sleep(sleep), .valid(valid)
    );

    integer seed = SEED;
    int failures = 0, compared = 0, shown = 0;

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // reference model
    // The reset and the wake hold are kept as the last time their raw level was seen high: each
    // holds until the second rising edge after that time. The counters are runs of qualifying
    // edges, and the synchroniser is the wake hold as sampled at the last two edges. valid needs
    // a settle run of VALID edges after reset and of VALID_WAKE after the dwell has run out.
    realtime edge_last = NEVER, edge_before = NEVER;
    realtime reset_seen = NEVER, wake_seen = NEVER;
    bit [1:0] hold_sampled = 2'b11;
    int dark_run = 0, settle_run = 0, settle_need = VALID;
    bit model_live = 1'b1;

    function automatic bit reset_raw_now();
        return !por_n || !en;
    endfunction

    function automatic bit model_reset();
        return reset_raw_now() || reset_seen > edge_before;
    endfunction

    function automatic bit model_hold();
        return reset_raw_now() || ld || wake_seen > edge_before;
    endfunction

    function automatic bit model_sync();
        return model_reset() || hold_sampled[1];
    endfunction

    // Called before and after every input change, at every edge and at every comparison, so
    // that the raw levels seen high are stamped with the last time they were high
    function automatic void model_observe();
        if (reset_raw_now()) reset_seen = $realtime;
        if (reset_raw_now() || ld) wake_seen = $realtime;
        if (model_reset()) begin
            dark_run = 0;
            settle_run = 0;
            settle_need = VALID;
        end
    endfunction

    function automatic bit model_asleep();
        return dark_run >= DWELL && !hold_sampled[0] && !model_hold();
    endfunction

    function automatic void model_edge();
        bit reset_now, hold_now, sync_now, run_out;
        model_observe();
        reset_now = model_reset();
        hold_now = model_hold();
        sync_now = model_sync();
        run_out = !reset_now && !sync_now && dark_run >= DWELL - 1;

        if (reset_now || sync_now) dark_run = 0;
        else if (dark_run < 1000000) dark_run++;
        if (reset_now || run_out) settle_run = 0;
        else if (settle_run < 1000000) settle_run++;
        if (reset_now) settle_need = VALID;
        else if (run_out) settle_need = VALID_WAKE;
        hold_sampled[1] = hold_sampled[0];
        hold_sampled[0] = hold_now;

        edge_before = edge_last;
        edge_last = $realtime;
        model_observe();
    endfunction

    // load the model from the controller's flops, just after an edge
    function automatic void model_load();
        reset_seen = dut.reset_pipe[0] ? $realtime : dut.reset_pipe[1] ? edge_last : NEVER;
        wake_seen = dut.wake_pipe[0] ? $realtime : dut.wake_pipe[1] ? edge_last : NEVER;
        hold_sampled[0] = dut.wake_sync_pipe[0];
        hold_sampled[1] = dut.wake_sync_pipe[1];
        dark_run = dut.asleep ? DWELL : int'(dut.dwell_count);
        settle_run = dut.valid_flag ? VALID : int'(dut.valid_count);
        settle_need = VALID;
        model_observe();
    endfunction

    // checks
    // Deposited state codes are held to the model only from the SETTLE_EDGES-th edge on, and
    // sleep with ld high fails from the first edge on.
    bit depositing = 1'b0;
    int deposit_edges = 0;
    logic [19:0] deposit_code;

    task automatic fail(input string what);
        failures++;
        if (shown < SHOWN_FAILURES) begin
            shown++;
            $display("%0.1f ns: %s (awake %b sleep %b valid %b, ld %b en %b por_n %b)", $realtime,
                     what, awake, sleep, valid, ld, en, por_n);
        end
    endtask

    task automatic compare();
        bit want_sleep, want_awake, want_valid;
        if (depositing && deposit_edges >= 1 && sleep !== 1'b0 && ld) fail("asleep with ld high");
        if (model_live) begin
            model_observe();
            want_sleep = model_asleep();
            want_awake = por_n && en && !want_sleep;
            want_valid = settle_run >= settle_need && want_awake;
            compared++;
            if ({awake, sleep, valid} !== {want_awake, want_sleep, want_valid})
                fail($sformatf("model awake %b sleep %b valid %b", want_awake, want_sleep,
                               want_valid));
        end
    endtask

    // Legal: the flops hold a code that the controller can reach from reset. Neither pipe
    // holds 01, the wake pipe is never behind the reset pipe, the reset holds every counter and
    // the synchroniser, asleep comes only with the dwell at its end, the valid count at
    // VALID - VALID_WAKE and every pipe clear, and the valid flag only with the valid count at
    // its end.
    task automatic check_legal();
        bit legal;
        legal = dut.reset_pipe !== 2'b01 && dut.wake_pipe !== 2'b01
            && (dut.reset_pipe & ~dut.wake_pipe) === 2'b00;
        if (dut.reset_pipe[1] !== 1'b0)
            legal = legal && dut.dwell_count === '0 && dut.valid_count === '0
                && dut.valid_flag === 1'b0 && dut.wake_sync_pipe === 2'b11;
        if (dut.asleep !== 1'b0)
            legal = legal && dut.asleep === 1'b1 && dut.dwell_done === 1'b1
                && dut.valid_count === VALID - VALID_WAKE && dut.valid_flag === 1'b0
                && dut.wake_pipe === 2'b00 && dut.wake_sync_pipe === 2'b00;
        if (dut.valid_flag !== 1'b0)
            legal = legal && dut.valid_flag === 1'b1 && dut.valid_done === 1'b1;
        if (!legal)
            fail($sformatf({"illegal state from code %h: reset %b wake %b sync %b asleep %b",
                            " dwell %0d valid %0d/%b"}, deposit_code, dut.reset_pipe,
                           dut.wake_pipe, dut.wake_sync_pipe, dut.asleep, dut.dwell_count,
                           dut.valid_count, dut.valid_flag));
    endtask

    // clock and input slots
    // Every input changes 3 to 17 ns into a 20 ns slot and the clock only at a slot's start,
    // so no input change comes within 2 ns of a clock edge and the zero-delay RTL has no race.
    localparam int PIN_LD = 0, PIN_EN = 1, PIN_POR = 2;
    int change_offset[4], change_pin[4];
    logic change_level[4];
    int change_count = 0;
    bit clock_running = 1'b1;
    bit deposit_pending = 1'b0;

    function automatic void schedule(input int offset, input int pin, input logic level);
        change_offset[change_count] = offset;
        change_pin[change_count] = pin;
        change_level[change_count] = level;
        change_count++;
    endfunction

    // coverage
    int slept = 0, woke_by_light = 0, woke_stopped = 0, light_in_dwell = 0;
    int pulses_asleep = 0, off_asleep = 0, off_awake = 0, valid_rises = 0, valid_rises_wake = 0;

    task automatic apply(input int pin, input logic level);
        bit was_asleep;
        was_asleep = model_asleep();
        model_observe();
        if (pin == PIN_LD) begin
            if (level && !ld && was_asleep) begin
                woke_by_light++;
                if (!clock_running) woke_stopped++;
            end
            if (level && !ld && !was_asleep && dark_run > 0 && dark_run < DWELL) light_in_dwell++;
            ld = level;
        end else begin
            if (!level) begin
                if (was_asleep) off_asleep++;
                else if (por_n && en) off_awake++;
            end
            if (pin == PIN_EN) en = level;
            else por_n = level;
        end
        model_observe();
        #0.5;
        compare();
    endtask

    task automatic deposit();
        {dut.asleep, dut.dwell_count, dut.valid_count, dut.valid_flag} = deposit_code[19:6];
        {dut.wake_sync_pipe, dut.wake_pipe, dut.reset_pipe} = deposit_code[5:0];
        depositing = 1'b1;
        deposit_edges = 0;
        model_live = 1'b0;
    endtask

    task automatic slot();
        realtime start;
        bit rising, was_sleep, was_valid;
        int next;
        start = $realtime;
        rising = clock_running && !clk;
        was_sleep = sleep;
        was_valid = valid;
        next = 0;

        if (rising) model_edge();
        if (clock_running) clk = !clk;
        #1;
        if (rising && depositing) begin
            deposit_edges++;
            if (deposit_edges == SETTLE_EDGES) model_load();
            if (deposit_edges >= SETTLE_EDGES) begin
                model_live = 1'b1;
                check_legal();
            end
        end else if (rising) check_legal();

        if (deposit_pending) begin
            #(start + 5.0 - $realtime);
            deposit();
            deposit_pending = 1'b0;
        end
        while (next < change_count && change_offset[next] < 10) begin
            #(start + change_offset[next] - $realtime);
            apply(change_pin[next], change_level[next]);
            next++;
        end
        #(start + 10.0 - $realtime);
        compare();
        while (next < change_count) begin
            #(start + change_offset[next] - $realtime);
            apply(change_pin[next], change_level[next]);
            next++;
        end
        change_count = 0;
        #(start + SLOT - $realtime);

        if (!was_sleep && sleep === 1'b1) slept++;
        if (!was_valid && valid === 1'b1) begin
            valid_rises++;
            if (settle_need == VALID_WAKE && settle_run == VALID_WAKE) valid_rises_wake++;
        end
    endtask

    // stimulus
    function automatic int change_time();
        int offset;
        offset = pick(3, 16);
        return offset >= 10 ? offset + 1 : offset;
    endfunction

    task automatic run_slots(input int count);
        repeat (count) slot();
    endtask

    task automatic run_clocks(input int count);
        run_slots(2 * count);
    endtask

    task automatic set_pin(input int pin, input logic level);
        schedule(change_time(), pin, level);
        slot();
    endtask

    // ld high for less than a clock period, either inside one slot or across a slot's start
    task automatic ld_pulse();
        int rise;
        if (model_asleep()) pulses_asleep++;
        if (pick(0, 1)) begin
            rise = pick(3, 9);
            schedule(rise, PIN_LD, 1'b1);
            schedule(pick(rise + 1, 17), PIN_LD, 1'b0);
            slot();
        end else begin
            schedule(pick(11, 17), PIN_LD, 1'b1);
            slot();
            schedule(change_time(), PIN_LD, 1'b0);
            slot();
        end
    endtask

    // en or por_n low for a few nanoseconds to a few clocks
    task automatic drop(input int pin);
        int fall;
        if (pick(0, 2) == 0) begin
            fall = pick(3, 9);
            schedule(fall, pin, 1'b0);
            schedule(pick(fall + 1, 17), pin, 1'b1);
            slot();
        end else begin
            set_pin(pin, 1'b0);
            run_slots(pick(1, 40));
            set_pin(pin, 1'b1);
        end
    endtask

    // the clock held at either level for up to 3 us, with some input activity while it stands
    task automatic clock_stop();
        int stretch;
        stretch = pick(1, 150);
        if (pick(0, 1)) slot();
        clock_running = 1'b0;
        repeat (pick(0, 3)) begin
            run_slots(pick(0, stretch / 3));
            case (pick(0, 4))
                0: ld_pulse();
                1: set_pin(PIN_LD, !ld);
                2: drop(PIN_EN);
                3: drop(PIN_POR);
                default: slot();
            endcase
        end
        run_slots(pick(0, stretch));
        clock_running = 1'b1;
    endtask

    task automatic random_action();
        case (pick(0, 9))
            0: run_clocks(pick(1, 40));
            1: begin
                if (ld) set_pin(PIN_LD, 1'b0);
                run_clocks(pick(DWELL + 8, DWELL + 150));
            end
            2: begin
                if (ld) set_pin(PIN_LD, 1'b0);
                run_clocks(pick(0, 1) ? pick(1, DWELL + 8) : pick(DWELL - 4, DWELL + 8));
                set_pin(PIN_LD, 1'b1);
                run_clocks(pick(0, 12));
                set_pin(PIN_LD, 1'b0);
            end
            3: ld_pulse();
            4: drop(PIN_EN);
            5: drop(PIN_POR);
            6: clock_stop();
            7: set_pin(PIN_LD, !ld);
            8: run_clocks(pick(40, 200));
            default: begin
                run_clocks(pick(0, 4));
                run_slots(pick(0, 1));
                ld_pulse();
            end
        endcase
    endtask

    // a counter's code for a state-code start: zero, one below its end, its end, or at random
    function automatic int count_code(input int which, input int last, input int drawn);
        case (which)
            0: return 0;
            1: return last - 1;
            2: return last;
            default: return drawn;
        endcase
    endfunction

    // every code of the asleep flag and of the three pipes, with each counter at zero, at its end,
    // one below and at random, the valid counter also at the count that the dwell's end loads,
    // and ld at either level; the valid flag takes both values over the pipe codes of each count
    task automatic state_codes();
        logic [6:0] dwell_code, dwell_random;
        logic [4:0] valid_code, valid_random;
        logic flag;
        for (int level = 0; level < 2; level++) begin
            if (ld !== level[0]) set_pin(PIN_LD, level[0]);
            for (int pipes = 0; pipes < 128; pipes++)
                for (int counts = 0; counts < 20; counts++) begin
                    dwell_random = 7'(pick(1, DWELL - 3));
                    valid_random = 5'(pick(1, VALID - 3));
                    dwell_code = 7'(count_code(counts / 5, DWELL - 1, dwell_random));
                    if (counts % 5 == 4) valid_code = 5'(VALID - VALID_WAKE);
                    else valid_code = 5'(count_code(counts % 5, VALID - 1, valid_random));
                    flag = ^{pipes[6:0], counts[4:0], level[0]};
                    if (!clk) slot();
                    deposit_code = {pipes[6], dwell_code, valid_code,
                                    flag, pipes[5:0]};
                    deposit_pending = 1'b1;
                    run_clocks(SEGMENT_EDGES);
                end
        end
        depositing = 1'b0;
    endtask

    task automatic check_coverage(input string what, input int count);
        if (count == 0) fail($sformatf("no %s in the random sequences", what));
    endtask

    // the receiver starts off, with the power-on reset low
    initial begin
        clk = 1'b0;
        por_n = 1'b0;
        en = 1'b1;
        ld = 1'b0;
        #3;
        compare();
        run_clocks(4);
        set_pin(PIN_POR, 1'b1);
        repeat (ACTIONS) random_action();

        check_coverage("sleep", slept);
        check_coverage("wake by light", woke_by_light);
        check_coverage("wake by light with the clock stopped", woke_stopped);
        check_coverage("light during the dwell", light_in_dwell);
        check_coverage("ld pulse while asleep", pulses_asleep);
        check_coverage("en or por_n drop while asleep", off_asleep);
        check_coverage("en or por_n drop while awake", off_awake);
        check_coverage("valid rise", valid_rises);
        check_coverage("valid rise VALID_WAKE clocks after a wake", valid_rises_wake);
        $display("coverage: %0d sleeps, %0d wakes by light", slept, woke_by_light,
                 " (%0d with the clock stopped), %0d returns during the dwell,", woke_stopped,
                 light_in_dwell, " %0d pulses asleep, %0d drops asleep, %0d awake,", pulses_asleep,
                 off_asleep, off_awake, " %0d valid rises (%0d after a wake)", valid_rises,
                 valid_rises_wake);

        if (!en) set_pin(PIN_EN, 1'b1);
        if (!por_n) set_pin(PIN_POR, 1'b1);
        state_codes();

        $display("compared = %0d", compared);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
