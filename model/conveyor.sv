// Conveyor real-number model

`timescale 1ns/1ps

module conveyor (
    input  logic pd,
    input  logic swap_clk,
    output logic bias_en,
    output logic connect,
    output logic swap
);

    // Read a parameter from the command line
    function automatic real setting(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%g"}, value)) return value;
        return fallback;
    endfunction

    // Supply and temperature
    // Each initializer reads its plusarg itself, since static initializers run in no set order.
    real vdd = setting("vdd", 1.8);
    real vref_v = setting("vdd", 1.8) / 2.0;
    real thermal_v = 8.617333262e-5 * (setting("temp_c", 27.0) + 273.15);

    // OTA
    real a0 = setting("a0", 874.1);
    real p1 = setting("p1", 8.680e4);
    real vg0 = setting("vg0", 1.3383);
    real vos = setting("vos", -8.0e-6);
    real vg_low = setting("vg_low", 0.0689);
    real vg_high = setting("vg_high", 1.7892);

    // Followers
    real vtn = setting("vtn", 0.4135);
    real i0n = setting("i0n", 100e-9);
    real nn = setting("nn", 1.455);
    real vtp = setting("vtp", 0.2692);
    real i0p = setting("i0p", 100e-9);
    real np = setting("np", 1.681);

    // Isolation resistor and switches
    real riso = setting("riso", 5540.0);
    real ron = setting("ron", 331.1);
    real rpre = setting("rpre", 302.8e3);

    // Mirrors
    real gp_low = setting("gp_low", 1.000001);
    real gp_high = setting("gp_high", 1.000001);
    real gn_low = setting("gn_low", 0.999912);
    real gn_high = setting("gn_high", 0.999912);
    real ios = setting("ios", 1.72e-12);

    // Randles cell, which a bench may set at any time
    real rs = 1e3;
    real cdl = 1e-9;
    real rct = 1e6;
    real counter_v = setting("vdd", 1.8) / 2.0 - 0.1;

    // Far side of Cdl
    // It stays put unless a bench moves it, for example with a swept counter, to which the
    // bench fixture ties Cdl. Only its change from one step to the next enters the equation.
    real cdl_far_v = 0.0;
    real cdl_far_last_v;

    // Node voltages and currents
    real gate_v;
    real sense_v;
    real dl_v;
    real we_v;
    real mn_i;
    real mp_i;
    real cell_i;
    real out_i;
    event stepped;
    bit started = 1'b0;

    // Sequencer and bias enable
    // bias_en is NAND(pd, pd delayed): it rises at once when pd falls and falls 100 ns after pd
    // rises. The delay is inertial, as the analog delay line filters shorter pulses.
    logic pd_delayed;

    sequencer u_sequencer (
        .pd       (pd),
        .swap_clk (swap_clk),
        .connect  (connect),
        .swap     (swap)
    );

    assign #100 pd_delayed = pd;
    assign bias_en = ~(pd & pd_delayed);

    // Time step and integration
    // The OTA and Cdl are integrated by backward Euler, and sense is solved algebraically in
    // the same step, so any step is stable and the settled levels do not depend on it. The
    // default of 10 ns resolves the loop's fastest crossover (about 2e6 rad/s at 350 nA) to
    // 1 %, and the follower pole at sense, above 1e7 rad/s, needs no step of its own.
    real step_ns = setting("step_ns", 10.0);
    localparam int MAX_ITERATIONS = 100;

    // Follower currents at a gate-source voltage
    // I_n = I_0n exp((V_g - V_sense - V_tn)/(n U_T)), and I_p likewise with V_sense - V_g
    function automatic real mn_current(input real vgs);
        return i0n * $exp((vgs - vtn) / (nn * thermal_v));
    endfunction

    function automatic real mp_current(input real vgs);
        return i0p * $exp((-vgs - vtp) / (np * thermal_v));
    endfunction

    // Advance one step
    task automatic advance();
        bit bias_on;
        bit connected;
        bit phase;
        real ratio;
        real gate_base;
        real gate_slope;
        real cdl_conductance;
        real resistance;
        real dl_base;
        real dl_slope;
        real dl_shifted;
        real low;
        real high;
        real sense;
        real gate;
        real load;
        real load_slope;
        real current_n;
        real current_p;
        real mismatch;
        real gate_change;
        real derivative;
        real next;
        int iteration;

        // Start the double layer at rest with the cell that the bench has set
        if (!started) begin
            dl_v = (vref_v / rs + counter_v / rct) / (1.0 / rs + 1.0 / rct);
            cdl_far_last_v = cdl_far_v;
            started = 1'b1;
        end

        bias_on = (bias_en === 1'b1);
        connected = (connect === 1'b1);
        phase = (swap === 1'b1);

        // Write the OTA as gate = gate_base - gate_slope * sense, before clipping
        // tau_p dV_g/dt = V_g0 + A0 (V_ref + V_os - V_sense) - V_g. With the bias off, the OTA's
        // power-down switch ties its output to vref.
        ratio = step_ns * 1e-9 * p1;
        if (bias_on) begin
            gate_base = (gate_v + ratio * (vg0 + a0 * (vref_v + vos))) / (1.0 + ratio);
            gate_slope = ratio * a0 / (1.0 + ratio);
        end else begin
            gate_base = vref_v;
            gate_slope = 0.0;
        end

        // Write the double layer as dl = dl_base + dl_slope * sense
        // Cdl d(V_dl - V_far)/dt = (V_we - V_dl)/Rs - (V_dl - V_counter)/Rct, with
        // V_we = V_sense - I_cell (R_iso + Ron) through S_WE, or vref through S_HOLD. A far
        // side that stays put adds exactly zero, so such runs match a fixed plate bit for bit.
        cdl_conductance = cdl / (step_ns * 1e-9);
        dl_shifted = dl_v + (cdl_far_v - cdl_far_last_v);
        if (connected) begin
            resistance = riso + ron + rs;
            dl_base = (cdl_conductance * dl_shifted + counter_v / rct)
                      / (cdl_conductance + 1.0 / resistance + 1.0 / rct);
            dl_slope = (1.0 / resistance) / (cdl_conductance + 1.0 / resistance + 1.0 / rct);
        end else begin
            resistance = rs;
            dl_base = (cdl_conductance * dl_shifted + vref_v / rs + counter_v / rct)
                      / (cdl_conductance + 1.0 / rs + 1.0 / rct);
            dl_slope = 0.0;
        end

        // Solve sense by Newton's method inside a bracket
        // I_n - I_p is the cell current through S_WE, or the current into S_PRE's resistor
        // before connection. It less the load falls as sense rises, so the root is unique.
        low = -vdd;
        high = 2.0 * vdd;
        sense = sense_v;
        iteration = 0;
        forever begin
            gate = gate_base - gate_slope * sense;
            gate_change = gate_slope;
            if (bias_on && gate > vg_high) begin
                gate = vg_high;
                gate_change = 0.0;
            end else if (bias_on && gate < vg_low) begin
                gate = vg_low;
                gate_change = 0.0;
            end
            current_n = mn_current(gate - sense);
            current_p = mp_current(gate - sense);
            if (connected) begin
                load = (sense - dl_base - dl_slope * sense) / resistance;
                load_slope = (1.0 - dl_slope) / resistance;
            end else begin
                load = (sense - vref_v) / rpre;
                load_slope = 1.0 / rpre;
            end
            mismatch = current_n - current_p - load;
            if (mismatch > 0.0) low = sense;
            else high = sense;
            derivative = -(1.0 + gate_change)
                         * (current_n / (nn * thermal_v) + current_p / (np * thermal_v))
                         - load_slope;
            next = sense - mismatch / derivative;
            iteration++;

            // Stop before the bracket test, since rounding can put the last step just outside
            if ($abs(next - sense) < 1e-13 || high - low < 1e-13) begin
                sense = next;
                break;
            end
            if (!(next > low && next < high)) next = 0.5 * (low + high);
            if (iteration >= MAX_ITERATIONS)
                $fatal(1, "conveyor: sense did not converge at %0t (bracket %g to %g V)", $realtime,
                       low, high);
            sense = next;
        end

        // Update the state
        gate = gate_base - gate_slope * sense;
        if (bias_on) gate = (gate > vg_high) ? vg_high : (gate < vg_low) ? vg_low : gate;
        sense_v = sense;
        gate_v = gate;
        cdl_far_last_v = cdl_far_v;
        mn_i = mn_current(gate - sense);
        mp_i = mp_current(gate - sense);
        if (connected) begin
            dl_v = dl_base + dl_slope * sense;
            cell_i = (sense - dl_v) / resistance;
            we_v = sense - cell_i * (riso + ron);
        end else begin
            dl_v = dl_base;
            cell_i = (vref_v - dl_v) / rs;
            we_v = vref_v;
        end

        // Copy the follower currents to the output
        // I_out = g_P(phase) I_Mn - g_N(phase) I_Mp + I_os, as Mn's current enters the PMOS mirror
        // and Mp's the NMOS mirror. The mirrors are off with the bias.
        if (bias_on)
            out_i = (phase ? gp_high : gp_low) * mn_i - (phase ? gn_high : gn_low) * mp_i + ios;
        else
            out_i = 0.0;
    endtask

    // Start at rest with the electrode held at vref
    initial begin
        gate_v = vref_v;
        sense_v = vref_v;
        dl_v = vref_v;
        we_v = vref_v;
        mn_i = 0.0;
        mp_i = 0.0;
        cell_i = 0.0;
        out_i = 0.0;
        forever begin
            #(step_ns);
            advance();
            -> stepped;
        end
    end

endmodule
