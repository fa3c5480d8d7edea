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

    conveyor dut (
        .pd       (pd),
        .swap_clk (swap_clk),
        .bias_en  (bias_en),
        .connect  (connect),
        .swap     (swap)
    );

    // Read the run settings
    initial begin
        if (!$value$plusargs("iin=%g", iin))
            $fatal(1, "conveyor_tb: give the cell current as +iin=AMPERES");
        if (!$value$plusargs("stop_us=%g", stop_us) || stop_us <= 0.0)
            $fatal(1, "conveyor_tb: give the record length as +stop_us=MICROSECONDS");
        if (!$value$plusargs("record=%s", record))
            $fatal(1, "conveyor_tb: give the output file as +record=PATH");

        // Set the Randles cell as the gain deck does
        dut.rs = 1e3;
        dut.cdl = 1e-9;
        magnitude = (iin < 0.0) ? -iin : iin;
        dut.rct = 0.1 / ((magnitude > 1e-15) ? magnitude : 1e-15);
        dut.counter_v = dut.vref_v - 0.1 * ((iin > 0.0) ? 1.0 : (iin < 0.0) ? -1.0 : 0.0);

        file = $fopen(record, "w");
        if (file == 0)
            $fatal(1, "conveyor_tb: cannot open %s", record);
        $fdisplay(file, "time swap cell_i out_i");
        $display("conveyor_tb: cell current %g A, record of %g us into %s", iin, stop_us, record);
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

    // Write every DECIMATION-th step
    // The swap column is in volts, as ngspice writes v(swap).
    initial begin
        forever begin
            @(dut.stepped);
            steps++;
            if (steps % DECIMATION == 0) begin
                $fdisplay(file, "%.9e %.9e %.9e %.9e", $realtime * 1e-9, swap ? dut.vdd : 0.0,
                          dut.cell_i, dut.out_i);
                rows++;
            end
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
