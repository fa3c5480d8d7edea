// Wake-up sequencer

module sequencer (
    input  logic pd,
    input  logic swap_clk,
    output logic connect,
    output logic swap
);

    logic rise_seen;
    logic fall_seen;
    logic swap_en;

    // Sample the release of pd on each clock edge
    always_ff @(posedge swap_clk or posedge pd)
        if (pd) rise_seen <= 1'b0;
        else    rise_seen <= 1'b1;

    always_ff @(negedge swap_clk or posedge pd)
        if (pd) fall_seen <= 1'b0;
        else    fall_seen <= 1'b1;

    // Connect the electrode once both edges have passed
    assign connect = rise_seen & fall_seen;

    // Enable the swap while the clock is low
    // swap_en moves only on a falling edge, so the AND below passes whole clock pulses.
    always_ff @(negedge swap_clk or posedge pd)
        if (pd) swap_en <= 1'b0;
        else    swap_en <= connect;

    assign swap = swap_clk & swap_en;

endmodule
