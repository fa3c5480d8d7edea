// Sequencer reset test

`timescale 1ns/1ps

module reset_tb;

    localparam real HALF_PERIOD_NS = 50_000.0;
    localparam real START_NS = 20.0;
    localparam real SAMPLE_NS = 10.0;
    localparam int RESET_EDGES = 6;
    localparam int RUN_EDGES = 10;

    logic pd;
    logic swap_clk;
    wire connect;
    wire swap;

    sequencer dut (
        .pd       (pd),
        .swap_clk (swap_clk),
        .connect  (connect),
        .swap     (swap)
    );

    int samples = 0;
    int connect_unknown = 0;
    int swap_unknown = 0;

    // Sample both outputs
    task automatic sample(input string phase);
        samples++;
        if ($isunknown(connect)) begin
            connect_unknown = 1;
            $display("reset_tb: connect is %b at %0.3f us, %s", connect, $realtime / 1e3, phase);
        end
        if ($isunknown(swap)) begin
            swap_unknown = 1;
            $display("reset_tb: swap is %b at %0.3f us, %s", swap, $realtime / 1e3, phase);
        end
    endtask

    // Start both inputs unknown
    // pd rises out of x and the clock starts toggling out of x, so nothing is known before reset.
    initial begin
        pd = 1'bx;
        swap_clk = 1'bx;
        #(START_NS / 2) pd = 1'b1;
        #(START_NS / 2) swap_clk = 1'b0;
        forever #(HALF_PERIOD_NS) swap_clk = ~swap_clk;
    end

    // Sample after every edge in reset and after pd is released
    initial begin
        #(START_NS + SAMPLE_NS);
        sample("pd held high");
        repeat (RESET_EDGES) begin
            @(swap_clk);
            #(SAMPLE_NS) sample("pd held high");
        end
        #(HALF_PERIOD_NS / 2) pd = 1'b0;
        repeat (RUN_EDGES) begin
            @(swap_clk);
            #(SAMPLE_NS) sample("pd released");
        end
        $display("reset_tb: connect %b and swap %b at the end", connect, swap);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", connect_unknown + swap_unknown);
        $finish;
    end

endmodule
