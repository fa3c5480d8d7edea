// Conveyor model testbench

`timescale 1ns/1ps

module conveyor_tb;

    // Decimation and timing
    // A row every 25 steps is 250 ns at the model's default step, the gain deck's largest step.
    localparam int DECIMATION = 25;
    localparam real PD_RELEASE_NS = 501.0;
    localparam real FIRST_FALL_NS = 50_001.0;
    localparam real HALF_PERIOD_NS = 50_000.0;

    logic pd = 1'b1;
    logic swap_clk = 1'b1;
    logic bias_en;
    logic connect;
    logic swap;

    real iin;
    real magnitude;
    real stop_us;
    string record;
    int file;
    int steps = 0;
    int rows = 0;
    int decimation;
    real rct;

    // Counter waveform, as offsets from vref at times in seconds
    string counter_path;
    bit counter_ramped = 1'b0;
    bit cdl_on_counter = 1'b0;
    real counter_times[$];
    real counter_offsets[$];
    int counter_index = 0;

    conveyor dut (
        .pd       (pd),
        .swap_clk (swap_clk),
        .bias_en  (bias_en),
        .connect  (connect),
        .swap     (swap)
    );

    // Read a counter waveform of lines "SECONDS VOLTS"
    task automatic read_counter(input string path);
        int stream;
        int found;
        int line = 0;
        real seconds;
        real volts;
        stream = $fopen(path, "r");
        if (stream == 0)
            $fatal(1, "conveyor_tb: cannot open the counter waveform %s", path);
        forever begin
            found = $fscanf(stream, "%g %g\n", seconds, volts);
            if (found == -1) break;
            line++;
            if (found != 2)
                $fatal(1, "conveyor_tb: %s line %0d is not a time and a voltage", path, line);
            if (counter_times.size() > 0 && seconds <= counter_times[$])
                $fatal(1, "conveyor_tb: %s line %0d: time %g s does not increase", path, line,
                       seconds);
            counter_times.push_back(seconds);
            counter_offsets.push_back(volts);
        end
        $fclose(stream);
        if (counter_times.size() == 0)
            $fatal(1, "conveyor_tb: %s holds no points", path);
    endtask

    // Set the counter for a time by linear interpolation, held at both ends
    // Times only increase, so the search resumes where it stopped.
    task automatic set_counter(input real seconds);
        real offset;
        while (counter_index + 1 < counter_times.size()
               && counter_times[counter_index + 1] <= seconds)
            counter_index++;
        if (seconds <= counter_times[0])
            offset = counter_offsets[0];
        else if (counter_index + 1 >= counter_times.size())
            offset = counter_offsets[$];
        else
            offset = counter_offsets[counter_index]
                     + (counter_offsets[counter_index + 1] - counter_offsets[counter_index])
                     * (seconds - counter_times[counter_index])
                     / (counter_times[counter_index + 1] - counter_times[counter_index]);
        dut.counter_v = dut.vref_v + offset;
        if (cdl_on_counter) dut.cdl_far_v = dut.counter_v;
    endtask

    // Read the run settings
    initial begin
        counter_ramped = $value$plusargs("counter=%s", counter_path);
        if (!counter_ramped && !$value$plusargs("iin=%g", iin))
            $fatal(1, "conveyor_tb: give the cell current as +iin=AMPERES");
        if (!$value$plusargs("stop_us=%g", stop_us) || stop_us <= 0.0)
            $fatal(1, "conveyor_tb: give the record length as +stop_us=MICROSECONDS");
        if (!$value$plusargs("record=%s", record))
            $fatal(1, "conveyor_tb: give the output file as +record=PATH");
        if (!$value$plusargs("decimation=%d", decimation))
            decimation = DECIMATION;
        if (decimation < 1)
            $fatal(1, "conveyor_tb: +decimation must be at least 1");

        // Set the Randles cell as the gain deck does, or from a counter waveform
        // With a waveform the charge-transfer resistance is given, and +cdl_on_counter ties
        // Cdl's far side to the counter as the fixture does, so that a sweep charges Cdl.
        dut.rs = 1e3;
        dut.cdl = 1e-9;
        if (counter_ramped) begin
            if (!$value$plusargs("rct=%g", rct) || rct <= 0.0)
                $fatal(1, "conveyor_tb: give +rct=OHMS with +counter");
            dut.rct = rct;
            cdl_on_counter = $test$plusargs("cdl_on_counter");
            read_counter(counter_path);
            set_counter(dut.step_ns * 1e-9);
        end else begin
            magnitude = (iin < 0.0) ? -iin : iin;
            dut.rct = 0.1 / ((magnitude > 1e-15) ? magnitude : 1e-15);
            dut.counter_v = dut.vref_v - 0.1 * ((iin > 0.0) ? 1.0 : (iin < 0.0) ? -1.0 : 0.0);
        end

        file = $fopen(record, "w");
        if (file == 0)
            $fatal(1, "conveyor_tb: cannot open %s", record);
        if (counter_ramped) begin
            $fdisplay(file, "time swap counter_v program_i cell_i out_i");
            $display("conveyor_tb: counter from %s, %0d points, Rct %g Ohm", counter_path,
                     counter_times.size(), dut.rct);
            $display("conveyor_tb: Cdl on the %s, record of %g us into %s",
                     cdl_on_counter ? "counter" : "fixed side", stop_us, record);
        end else begin
            $fdisplay(file, "time swap cell_i out_i");
            $display("conveyor_tb: cell current %g A, record of %g us into %s", iin, stop_us,
                     record);
        end
    end

    // Release pd at 0.5 us and start the clock high, falling at 50 us
    // Edges are placed at the middle of the gain deck's 2 ns ramps.
    initial begin
        #(PD_RELEASE_NS) pd = 1'b0;
    end

    initial begin
        #(FIRST_FALL_NS);
        forever begin
            swap_clk = ~swap_clk;
            #(HALF_PERIOD_NS);
        end
    end

    // Write every decimation-th step, then move the counter for the next step
    // The swap column is in volts, as ngspice writes v(swap). The programmed current is the
    // charge-transfer current with we exactly at vref, as the crossing deck's i(vprogram).
    initial begin
        forever begin
            @(dut.stepped);
            steps++;
            if (steps % decimation == 0) begin
                if (counter_ramped)
                    $fdisplay(file, "%.9e %.9e %.9e %.9e %.9e %.9e", $realtime * 1e-9,
                              swap ? dut.vdd : 0.0, dut.counter_v,
                              (dut.vref_v - dut.counter_v) / dut.rct, dut.cell_i, dut.out_i);
                else
                    $fdisplay(file, "%.9e %.9e %.9e %.9e", $realtime * 1e-9, swap ? dut.vdd : 0.0,
                              dut.cell_i, dut.out_i);
                rows++;
            end
            if (counter_ramped) set_counter(($realtime + dut.step_ns) * 1e-9);
        end
    end

    // Stop at the end of the record
    initial begin
        #(stop_us * 1e3);
        $fclose(file);
        $display("conveyor_tb: %0d rows written", rows);
        $finish;
    end

endmodule
