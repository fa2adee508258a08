`timescale 1ns / 1ps

// Unknown outputs of rx_ctl from power-up, with every flop starting at x
module rx_ctl_reset_tb;

    localparam int CLOCKS = 300;
    localparam realtime HALF = 20.0;

    // two controllers on one clock: the first leaves reset with en high, the second with en low
    logic clk, ld;
    logic por_first, en_first, por_second, en_second;
    logic awake_first, sleep_first, valid_first;
    logic awake_second, sleep_second, valid_second;

    rx_ctl first (
        .clk(clk), .por_n(por_first), .en(en_first), .ld(ld),
        .awake(awake_first), .sleep(sleep_first), .valid(valid_first)
    );

    rx_ctl second (
        .clk(clk), .por_n(por_second), .en(en_second), .ld(ld),
        .awake(awake_second), .sleep(sleep_second), .valid(valid_second)
    );

    int unknown = 0, sampled = 0;
    bit clock_running = 1'b0;

    task automatic sample();
        logic [5:0] outputs;
        outputs = {awake_first, sleep_first, valid_first, awake_second, sleep_second, valid_second};
        for (int i = 0; i < 6; i++)
            if ($isunknown(outputs[i])) unknown++;
        sampled++;
    endtask

    // clock
    always begin
        wait (clock_running);
        #HALF clk = 1'b1;
        #HALF clk = 1'b0;
    end

    // Samples and input changes fall in the clock's low half, 10 ns after the falling edge
    task automatic run_clocks(input int count);
        repeat (count) begin
            @(negedge clk);
            #(HALF / 2);
            sample();
        end
    endtask

    initial begin
        // every input unknown for the first nanosecond, then the power-on reset with no clock
        #1;
        clk = 1'b0;
        ld = 1'b0;
        por_first = 1'b0;
        en_first = 1'b1;
        por_second = 1'b0;
        en_second = 1'b0;
        #0.5;
        sample();
        #500;
        sample();

        // power-on reset released, the clock starts
        por_first = 1'b1;
        por_second = 1'b1;
        #0.5;
        sample();
        clock_running = 1'b1;
        run_clocks(CLOCKS);

        // en rises on the second controller, en drops and returns on the first
        en_second = 1'b1;
        run_clocks(CLOCKS);
        en_first = 1'b0;
        run_clocks(20);
        en_first = 1'b1;
        run_clocks(CLOCKS);

        // light wakes both, then the dwell runs out again
        ld = 1'b1;
        run_clocks(50);
        ld = 1'b0;
        run_clocks(CLOCKS);

        $display("sampled %0d times", sampled);
        $display("unknown = %0d", unknown);
        $finish(0);
    end

endmodule
