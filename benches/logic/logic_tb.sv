// Sequencer bench around the conveyor model

`timescale 1ns/1ps

module logic_tb;

    localparam real HALF_PERIOD_NS = 50_000.0;
    localparam real PERIOD_NS = 2.0 * HALF_PERIOD_NS;
    localparam real RELEASE_NS = 1_000.0;
    localparam real FOLLOW_NS = 1.0;
    localparam real BIAS_EARLY_NS = 50.0;
    localparam real BIAS_LATE_NS = 150.0;
    localparam real GLITCH_NS = 40.0;
    localparam real WE_LIMIT_V = 0.020;
    localparam real WE_WINDOW_NS = 5_000.0;
    localparam real SAMPLE_NS = 10.0;
    localparam int WHOLE_PULSES = 15;

    logic pd;
    logic swap_clk = 1'b0;
    logic bias_en;
    logic connect;
    logic swap;

    conveyor dut (
        .pd       (pd),
        .swap_clk (swap_clk),
        .bias_en  (bias_en),
        .connect  (connect),
        .swap     (swap)
    );

    string scenario = "reset";
    int checks = 0;
    int failures = 0;
    bit armed = 1'b0;
    bit clock_on = 1'b0;

    // Event times and counts
    realtime last_rise = -1.0e12;
    realtime last_fall = -1.0e12;
    realtime pd_rise = -1.0e12;
    realtime pd_fall = -1.0e12;
    realtime connect_rise = -1.0e12;
    realtime swap_rise = -1.0e12;
    realtime first_swap_rise = -1.0e12;
    realtime last_event = -1.0e12;

    int edges_since_release = 0;
    int pd_rises = 0;
    int pd_falls = 0;
    int swap_pulses = 0;
    int window = 0;
    int window_checked = -1;
    int window_failed = -1;
    bit swap_enabled = 1'b0;
    real we_worst_v = 0.0;

    // Record one check
    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("logic_tb: FAIL at %0.3f us, %s: %s", $realtime / 1e3, scenario, message);
        end
    endtask

    function automatic bit near(input realtime time_ns, input realtime expected_ns);
        return time_ns >= expected_ns && time_ns <= expected_ns + FOLLOW_NS;
    endfunction

    // Toggle the clock
    // The clock toggles every half period while clock_on is set and holds its level otherwise.
    // Edge times and counts are recorded before the edge, so that every monitor sees them, and
    // connect is read before the flops can update.
    initial begin
        forever begin
            #(HALF_PERIOD_NS);
            if (clock_on) begin
                if (swap_clk === 1'b0) last_rise = $realtime;
                else last_fall = $realtime;
                last_event = $realtime;
                window++;
                if (armed && pd === 1'b0) begin
                    edges_since_release++;
                    if (swap_clk === 1'b1 && connect === 1'b1) swap_enabled = 1'b1;
                    fork
                        check_connect_after_edge(edges_since_release, pd_falls);
                    join_none
                end
                swap_clk = ~swap_clk;
            end
        end
    end

    task automatic check_connect_after_edge(input int edges, input int release_count);
        #(FOLLOW_NS);
        if (pd === 1'b0 && pd_falls == release_count)
            check(connect === (edges >= 2),
                  $sformatf("connect is %b after edge %0d since pd fell", connect, edges));
    endtask

    // Drive pd
    // Times and counts are recorded before pd moves, for the same reason as the clock's.
    task automatic drive_pd(input logic value);
        if (value === 1'b1 && pd !== 1'b1) begin
            pd_rise = $realtime;
            pd_rises++;
            swap_enabled = 1'b0;
            if (armed) fork
                check_power_down(pd_rises);
            join_none
        end
        if (value === 1'b0 && pd !== 1'b0) begin
            pd_fall = $realtime;
            pd_falls++;
            if (armed) fork
                check_release(pd_falls);
            join_none
        end
        edges_since_release = 0;
        last_event = $realtime;
        window++;
        pd = value;
    endtask

    // Check power-down
    task automatic check_power_down(input int rise_count);
        #(FOLLOW_NS);
        check(connect === 1'b0 && swap === 1'b0,
              $sformatf("connect %b and swap %b did not fall with pd", connect, swap));
        #(BIAS_EARLY_NS - FOLLOW_NS);
        if (pd === 1'b1 && pd_rises == rise_count)
            check(bias_en === 1'b1, $sformatf("bias_en is %b %0.0f ns after pd rose", bias_en,
                                              BIAS_EARLY_NS));
        #(BIAS_LATE_NS - BIAS_EARLY_NS);
        if (pd === 1'b1 && pd_rises == rise_count)
            check(bias_en === 1'b0, $sformatf("bias_en is %b %0.0f ns after pd rose", bias_en,
                                              BIAS_LATE_NS));
    endtask

    // Check the release of pd
    task automatic check_release(input int fall_count);
        #(FOLLOW_NS);
        if (pd_falls == fall_count) begin
            check(bias_en === 1'b1, $sformatf("bias_en is %b after pd fell", bias_en));
            check(connect === 1'b0, $sformatf("connect is %b after pd fell", connect));
        end
    endtask

    // Check every change of connect
    always @(connect) begin
        last_event = $realtime;
        window++;
        if (armed) begin
            if (connect === 1'b1) begin
                connect_rise = $realtime;
                check(pd === 1'b0 && edges_since_release == 2 &&
                      (near($realtime, last_rise) || near($realtime, last_fall)),
                      $sformatf("connect rose %0d edges after pd fell", edges_since_release));
            end else if (connect === 1'b0) begin
                check(pd === 1'b1 && near($realtime, pd_rise), "connect fell without pd");
            end else begin
                check(1'b0, $sformatf("connect is %b", connect));
            end
        end
    end

    // Check every change of swap
    // A pulse must start at a rising clock edge after the enabling falling edge and end at the
    // next falling edge, unless pd cuts it.
    always @(swap) begin
        last_event = $realtime;
        window++;
        if (armed) begin
            if (swap === 1'b1) begin
                swap_rise = $realtime;
                if (first_swap_rise < connect_rise) first_swap_rise = $realtime;
                check(pd === 1'b0 && swap_enabled && swap_clk === 1'b1 &&
                      near($realtime, last_rise),
                      "swap rose away from a rising edge after the enabling falling edge");
            end else if (swap === 1'b0) begin
                if (pd === 1'b1) begin
                    check(near($realtime, pd_rise), "swap fell late after pd rose");
                end else begin
                    swap_pulses++;
                    check(swap_clk === 1'b0 && near($realtime, last_fall) &&
                          near(swap_rise, last_rise),
                          $sformatf("swap pulse of %0.3f us is not a whole clock pulse",
                                    ($realtime - swap_rise) / 1e3));
                end
            end else begin
                check(1'b0, $sformatf("swap is %b", swap));
            end
        end
    end

    // Check bias_en against pd
    always @(bias_en) begin
        if (armed) begin
            if (bias_en === 1'b0) begin
                check(pd === 1'b1 && $realtime - pd_rise >= BIAS_EARLY_NS &&
                      $realtime - pd_rise <= BIAS_LATE_NS,
                      $sformatf("bias_en fell %0.1f ns after pd rose", $realtime - pd_rise));
            end else if (bias_en === 1'b1) begin
                check(pd === 1'b0 && near($realtime, pd_fall), "bias_en rose away from pd falling");
            end else begin
                check(1'b0, $sformatf("bias_en is %b", bias_en));
            end
        end
    end

    // Hold the electrode near vref around every edge
    // The deviation is sampled between the model's own steps for a window after each edge of
    // pd, swap_clk, connect and swap. A NaN fails too.
    initial begin
        real deviation;
        #(SAMPLE_NS / 2);
        forever begin
            #(SAMPLE_NS);
            if (armed && $realtime - last_event <= WE_WINDOW_NS) begin
                deviation = dut.we_v - dut.vref_v;
                if (deviation < 0.0) deviation = -deviation;
                if (deviation > we_worst_v) we_worst_v = deviation;
                if (window_checked != window) begin
                    window_checked = window;
                    checks++;
                end
                if (window_failed != window) begin
                    if (!(deviation <= WE_LIMIT_V)) begin
                        window_failed = window;
                        failures++;
                        $display("logic_tb: FAIL at %0.3f us, %s: we is %0.1f mV from vref",
                                 $realtime / 1e3, scenario, 1e3 * (dut.we_v - dut.vref_v));
                    end
                end
            end
        end
    end

    // Wait for whole clock periods
    task automatic wait_periods(input int count);
        #(count * PERIOD_NS);
    endtask

    // Wake up and check the connection and the first swap pulse
    // After a rising edge, the second edge is the next rising one and the swap is enabled half
    // a period later. After a falling edge, the second edge is a falling one, which still
    // samples connect low, so the swap is enabled one period later.
    task automatic wake_after(input bit rising);
        realtime reference;
        realtime swap_start;
        if (rising) @(posedge swap_clk);
        else @(negedge swap_clk);
        reference = $realtime;
        #(RELEASE_NS) drive_pd(1'b0);
        wait_periods(4);
        swap_start = reference + (rising ? 2.0 * PERIOD_NS : 2.5 * PERIOD_NS);
        check(near(connect_rise, reference + PERIOD_NS),
              $sformatf("connect rose at %0.3f us, expected at %0.3f us", connect_rise / 1e3,
                        (reference + PERIOD_NS) / 1e3));
        check(near(first_swap_rise, swap_start),
              $sformatf("the first swap pulse started at %0.3f us, expected at %0.3f us",
                        first_swap_rise / 1e3, swap_start / 1e3));
    endtask

    // Scenarios
    initial begin
        // Reset with pd, clock stopped
        pd = 1'bx;
        #1 drive_pd(1'b1);
        #(RELEASE_NS);
        armed = 1'b1;
        check(connect === 1'b0 && swap === 1'b0 && bias_en === 1'b0,
              $sformatf("after reset connect %b, swap %b, bias_en %b", connect, swap, bias_en));
        clock_on = 1'b1;

        scenario = "wake-up after a rising edge";
        wake_after(1'b1);

        scenario = "power-down with the clock running";
        @(posedge swap_clk);
        #(HALF_PERIOD_NS / 5) drive_pd(1'b1);
        wait_periods(2);
        check(connect === 1'b0 && swap === 1'b0, "outputs not held low in power-down");

        scenario = "wake-up after a falling edge";
        wake_after(1'b0);

        scenario = "pd raised before the connection";
        drive_pd(1'b1);
        wait_periods(1);
        @(posedge swap_clk);
        #(RELEASE_NS) drive_pd(1'b0);
        @(negedge swap_clk);
        #(RELEASE_NS) drive_pd(1'b1);
        #(HALF_PERIOD_NS / 5);
        check(connect === 1'b0, "connect rose although pd was raised again");
        wake_after(1'b1);

        scenario = "pd pulse shorter than a clock period";
        @(posedge swap_clk);
        #(HALF_PERIOD_NS / 5) drive_pd(1'b1);
        #(HALF_PERIOD_NS / 2) drive_pd(1'b0);
        wait_periods(4);
        check(connect === 1'b1, "not connected again after a short pd pulse");

        scenario = "pd pulse shorter than the bias delay";
        @(posedge swap_clk);
        #(HALF_PERIOD_NS / 5) drive_pd(1'b1);
        #(GLITCH_NS) drive_pd(1'b0);
        wait_periods(4);
        check(connect === 1'b1, "not connected again after a pd glitch");

        scenario = "power-down with the clock stopped";
        @(posedge swap_clk);
        #(HALF_PERIOD_NS / 5) clock_on = 1'b0;
        #(HALF_PERIOD_NS);
        check(swap === 1'b1, "swap is not high with the clock stopped high");
        drive_pd(1'b1);
        wait_periods(1);
        check(connect === 1'b0 && swap === 1'b0 && bias_en === 1'b0,
              "outputs not off in power-down without a clock");

        scenario = "wake-up with the clock stopped";
        drive_pd(1'b0);
        wait_periods(2);
        check(connect === 1'b0, "connect rose without a clock edge");
        clock_on = 1'b1;
        wait_periods(3);
        check(connect === 1'b1, "not connected once the clock restarted");

        // Count the whole swap pulses
        // The scenarios above end 15 pulses at a falling edge, so a lost or extra pulse shows.
        scenario = "end";
        check(swap_pulses == WHOLE_PULSES,
              $sformatf("%0d whole swap pulses, expected %0d", swap_pulses, WHOLE_PULSES));
        $display("logic_tb: %0d whole swap pulses, we within %0.2f mV of vref at the edges",
                 swap_pulses, 1e3 * we_worst_v);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
