// ============================================================================
// model/loop.sv       real-number model of the column's loop
// ============================================================================
// Parameters come from params.vh, which measure/model.py writes for each run
// from the block fits at the corner. Time advances in fixed steps of step_s;
// the drive line, the OLED anodes and the replica's gate are stiff and take a
// backward-Euler step solved by Newton, the rest take exact first-order
// updates. A run plays row_count rows of row_s each on PIXELS pixels that
// share the drive line and the sense line.

`timescale 1ns / 1ps

module loop_model;

    `include "params.vh"

    localparam real PI = 3.14159265358979;

    // ------------------------------------------------------------------------
    // Device laws
    // ------------------------------------------------------------------------

    function automatic real softplus(input real x);
        softplus = (x > 40.0) ? x : $ln(1.0 + $exp(x));
    endfunction

    // M_drive, EKV in source-gate voltage
    function automatic real drive_current(input real gate);
        real s;
        s = softplus((vdd - gate - drive_vt_v) / (2.0 * drive_n * ut_v));
        drive_current = drive_ispec_a * s * s;
    endfunction

    // its slope against the gate, sign reversed
    function automatic real drive_gm(input real gate);
        real x, s;
        x = (vdd - gate - drive_vt_v) / (2.0 * drive_n * ut_v);
        s = softplus(x);
        drive_gm = drive_ispec_a * s / (drive_n * ut_v) * ((x > 40.0) ? 1.0 : 1.0 / (1.0 + $exp(-x)));
    endfunction

    // OLED diode
    function automatic real oled_current(input real anode);
        real x;
        x = anode / (oled_n * oled_vt_v);
        if (x > 200.0) x = 200.0;
        oled_current = oled_is_a * ($exp(x) - 1.0);
    endfunction

    // primary's large-signal tables against the loop error, linear between
    // points: the rate of g2 for an error that arises with hold open, and the
    // rate and step of out for one that is present when hold opens
    function automatic real lookup(input real error, input integer column);
        integer k;
        real a, b;
        if (error <= rate_error[0]) k = 0;
        else if (error >= rate_error[RATE_POINTS - 2]) k = RATE_POINTS - 2;
        else
            for (k = 0; k < RATE_POINTS - 2 && !(error >= rate_error[k] && error < rate_error[k + 1]); k = k + 1);
        a = rate_table[column][k];
        b = rate_table[column][k + 1];
        if (error <= rate_error[0]) lookup = a;
        else if (error >= rate_error[RATE_POINTS - 1]) lookup = b;
        else lookup = a + (b - a) * (error - rate_error[k]) / (rate_error[k + 1] - rate_error[k]);
    endfunction

    // ------------------------------------------------------------------------
    // Stiff nodes, one backward-Euler step each
    // ------------------------------------------------------------------------

    // drive line on the primary's follower: pull-up at most primary_pullup_a,
    // pull-down exponential in the line's excess over the follower's target
    function automatic real line_step(input real line, input real target, input real cap);
        real v, slope_v, f, df, dv, e;
        integer k;
        slope_v = primary_pullup_a / primary_follower_gm_s;
        v = line;
        for (k = 0; k < 40; k = k + 1) begin
            e = (v - target) / slope_v;
            if (e > 60.0) e = 60.0;
            f  = cap * (v - line) / step_s - primary_pullup_a * (1.0 - $exp(e));
            df = cap / step_s + primary_follower_gm_s * $exp(e);
            dv = -f / df;
            if (dv > slope_v) dv = slope_v;
            if (dv < -slope_v) dv = -slope_v;
            v = v + dv;
            if (dv < 1e-12 && dv > -1e-12) k = 40;
        end
        line_step = v;
    endfunction

    // OLED anode: M_drive's current into C_oled and the diode
    function automatic real anode_step(input real anode, input real drive);
        real v, f, df, dv, slope_v;
        integer k;
        slope_v = oled_n * oled_vt_v;
        v = anode;
        for (k = 0; k < 40; k = k + 1) begin
            f  = oled_c_f * (v - anode) / step_s - drive + oled_current(v);
            df = oled_c_f / step_s + (oled_current(v) + oled_is_a) / slope_v;
            dv = -f / df;
            if (dv > slope_v) dv = slope_v;
            if (dv < -slope_v) dv = -slope_v;
            v = v + dv;
            if (dv < 1e-12 && dv > -1e-12) k = 40;
        end
        anode_step = v;
    endfunction

    // replica unit: diode-connected M_drive with its mismatch as a gate
    // offset, sunk by the sampled command's current
    function automatic real replica_step(input real gate, input real sink);
        real v, f, df, dv, slope_v;
        integer k;
        slope_v = drive_n * ut_v;
        v = gate;
        for (k = 0; k < 40; k = k + 1) begin
            f  = replica_cap_f * (v - gate) / step_s - drive_current(v - replica_offset_v) + sink;
            df = replica_cap_f / step_s + drive_gm(v - replica_offset_v);
            dv = -f / df;
            if (dv > slope_v) dv = slope_v;
            if (dv < -slope_v) dv = -slope_v;
            v = v + dv;
            if (dv < 1e-12 && dv > -1e-12) k = 40;
        end
        replica_step = v;
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real t, local_t;
    real gate, line, shadow, anode, i_drive, i_oled;
    real pixel_gate [0:PIXELS - 1];
    real pixel_anode [0:PIXELS - 1];
    real pixel_oled [0:PIXELS - 1];
    integer row, pixel, next_row;
    real replica_gate, replica_sink, precharge_level, gate_before, move;
    logic precharging;
    integer event_file;
    real sense_ideal, sense, chain_state, chain_slope, chain_out, y, y_az;
    real error, error_filtered, g2, g2_start, target, dy;
    real injected;
    real delay_line [0:DELAY_MAX - 1];
    integer delay_taps, delay_index;
    integer n, steps, sample_every, k, out_file;
    real start_left, start_moved, a_start;
    real jump, rate, lead_state, lead_state_old, lead_signal, lead_signal_old, a_lead;
    logic hold, drv, az, released, open_loop, held, held_sign, killed, clamped;

    localparam int RATE = 0, HELD_RATE = 1, HELD_JUMP = 2;

    // low-pass factors of the exact first-order updates
    real a_lag, a_chain1, a_chain2, a_p2;

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        load_tables;
        open_loop = (run_mode == 1);
        steps = $rtoi(stop_s / step_s + 0.5);
        sample_every = $rtoi(sample_s / step_s + 0.5);
        a_lag    = 1.0 - $exp(-step_s / sense_lag_s);
        a_chain1 = 1.0 - $exp(-step_s / chain_tau1_s);
        a_chain2 = 1.0 - $exp(-step_s / chain_tau2_s);
        a_p2     = 1.0 - $exp(-2.0 * PI * primary_fp2_hz * step_s);
        a_lead   = 1.0 - $exp(-step_s / primary_lead_tau_p_s);
        a_start  = 1.0 - $exp(-step_s / primary_start_tau_s);
        delay_taps = $rtoi(chain_delay_s / step_s + 0.5);
        if (delay_taps < 1) delay_taps = 1;
        if (delay_taps > DELAY_MAX) begin
            $display("loop model: chain delay of %0d steps exceeds the buffer", delay_taps);
            $fatal(1);
        end

        // operating point: the pixel at its preset level, the primary held,
        // the chain dark, the sense line at its reset level
        load_rows;
        row = 0;
        pixel = row_pixel[0];
        for (k = 0; k < PIXELS; k = k + 1) begin
            i_drive = drive_current(pixel_start_v[k]);
            pixel_gate[k]  = pixel_start_v[k];
            pixel_anode[k] = oled_n * oled_vt_v * $ln(1.0 + i_drive / oled_is_a);
            pixel_oled[k]  = i_drive;
        end
        gate    = pixel_gate[pixel];
        line    = line_start_v;
        g2      = line_start_v - g2_offset_v;
        g2_start = g2;
        start_left = open_loop ? 0.0 : primary_start_shift_v;
        i_drive = drive_current(gate);
        anode   = pixel_anode[pixel];
        i_oled  = i_drive;
        replica_gate = replica_start_v;
        replica_sink = row_replica_a[0];
        precharge_level = line;
        precharging = 0;
        gate_before = gate;
        sense_ideal = sense_reset_v;
        sense   = sense_reset_v;
        chain_state = -sense;
        chain_out = chain_start_v;
        for (k = 0; k < DELAY_MAX; k = k + 1) delay_line[k] = chain_start_v;
        delay_index = 0;
        y = chain_start_v;
        y_az = y_az_v;
        lead_state = y;
        lead_signal = y;
        lead_signal_old = y;
        error = 0.0;
        error_filtered = 0.0;
        shadow = line;
        injected = 0.0;
        held = 0;
        held_sign = 0;
        killed = 0;
        clamped = 0;
        jump = 0.0;

        // the open-loop run starts in the regulated state: the ramp has
        // run long enough for the chain to read it
        if (open_loop) begin
            released = 1;
            sense_ideal = sense_reset_v;
            sense = sense_ideal + sense_gain_v_per_c * oled_eta * i_oled * sense_lag_s;
            chain_state = -sense + chain_tau1_s * (-sense_gain_v_per_c * oled_eta * i_oled);
        end

        out_file = $fopen("loop.txt", "w");
        event_file = $fopen("events.txt", "w");

        for (n = 0; n <= steps; n = n + 1) begin
            t = n * step_s;

            // next row: sel passes to its pixel, and rst and clr have
            // returned the sense line and the chain to their dark state
            next_row = $rtoi(t / row_s + 1e-9);
            if (next_row > row_count - 1) next_row = row_count - 1;
            if (next_row != row) begin
                pixel_gate[pixel] = gate;
                pixel_anode[pixel] = anode;
                row = next_row;
                pixel = row_pixel[row];
                gate = pixel_gate[pixel];
                anode = pixel_anode[pixel];
                sense_ideal = sense_reset_v;
                sense = sense_reset_v;
                chain_state = -sense;
                chain_out = 0.0;
                for (k = 0; k < DELAY_MAX; k = k + 1) delay_line[k] = 0.0;
                y = 0.0;
            end
            local_t = t - row * row_s;

            // controls
            if (open_loop) begin
                hold = 0; drv = 1; az = 0; released = 1;
            end else begin
                az       = (local_t < t_az_s);
                released = (local_t >= t_rst_s);
                drv      = (local_t >= t_drv_on_s) && (local_t < t_drv_off_s);
                hold     = !drv;
            end
            precharging = (precharge_way != 0) && !drv && local_t >= t_precharge_on_s && local_t < t_precharge_off_s;

            if (n % sample_every == 0) write_sample;

            // pixels: M_drive and the OLED of the selected one, the others
            // on their held gates
            for (k = 0; k < PIXELS; k = k + 1)
                if (k != pixel) begin
                    pixel_anode[k] = anode_step(pixel_anode[k], drive_current(pixel_gate[k]));
                    pixel_oled[k] = oled_current(pixel_anode[k]);
                end
            i_drive = drive_current(gate);
            anode   = anode_step(anode, i_drive);
            i_oled  = oled_current(anode);
            pixel_oled[pixel] = i_oled;

            // replica: its sink takes the row's command from cycle 0
            if (precharge_way == 2) begin
                replica_sink = (local_t >= cycle0_s) ? row_replica_a[row] : row_replica_a[(row > 0) ? row - 1 : 0];
                replica_gate = replica_step(replica_gate, replica_sink);
            end

            // sense line: reset level, then the photocurrent's ramp behind
            // the follower's lag. The line's small step at rst's opening is
            // left out, because the chain's filter form overstates its
            // answer to a step of level several times.
            if (released)
                sense_ideal = sense_ideal - sense_gain_v_per_c * oled_eta * i_oled * step_s;
            sense = sense + a_lag * (sense_ideal - sense);

            // chain: K s / ((1 + s tau1)(1 + s tau2)) on the falling line, then
            // its delay; y = fb_dark - fb
            chain_slope = chain_state;
            chain_state = chain_state + a_chain1 * (-sense - chain_state);
            chain_slope = (chain_state - chain_slope) / step_s;
            chain_out = chain_out + a_chain2 * (chain_gain_s * chain_slope - chain_out);
            dy = -y;
            y = delay_line[delay_index];
            delay_line[delay_index] = chain_out;
            delay_index = (delay_index + 1) % delay_taps;

            // fb_gain's output swing
            if (y > vcm_v - chain_dark_v - fb_low_v) y = vcm_v - chain_dark_v - fb_low_v;
            if (y < vcm_v - chain_dark_v - fb_high_v) y = vcm_v - chain_dark_v - fb_high_v;
            dy = dy + y;

            // command sampler: az stores the dark reading
            if (az) y_az = y;
            error = az ? 0.0 : (y - y_az) - row_command_v[row];
            error_filtered = error_filtered + a_p2 * (error - error_filtered);

            // primary: integrator with its Miller zero while hold is open,
            // the lead from fb into the Miller node at every time, the clamp
            // as a floor of the output and the finite gain as a leak. An
            // error already present when hold opens is integrated at the
            // held rate, after a step of out, until the error changes sign
            // or the clamp engages. The clamp's kill then leaves the
            // integrator at its small-signal rate, without boost, for the
            // rest of the row.
            if (hold) begin
                held = !open_loop;
                killed = 0;
                held_sign = (error_filtered >= 0.0);
                jump = lookup(error_filtered, HELD_JUMP);
            end else if (held && ((error_filtered >= 0.0) != held_sign || clamped)) begin
                held = 0;
                killed = clamped;
                g2 = g2 + jump;
            end
            if (held)
                rate = lookup(error_filtered, HELD_RATE);
            else if (killed)
                rate = 2.0 * PI * primary_fu_hz * error_filtered;
            else
                rate = lookup(error_filtered, RATE);
            if (!hold)
                g2 = g2 + step_s * (rate - 2.0 * PI * primary_fu_pin_hz / primary_a0 * (g2 - g2_start));
            lead_state_old = lead_state;
            lead_state = lead_state + a_lead * (y - lead_state);
            lead_signal = y + (primary_lead_tau_z_s - primary_lead_tau_p_s) * (lead_state - lead_state_old) / step_s;
            g2 = g2 + primary_lead * (lead_signal - lead_signal_old);

            // the held g2 settles from the decks' initial conditions
            start_moved = start_left * a_start;
            g2 = g2 + start_moved;
            start_left = start_left - start_moved;
            lead_signal_old = lead_signal;
            if (g2 + primary_follower_vgs_v > vdd) g2 = vdd - primary_follower_vgs_v;
            target = g2 + primary_follower_vgs_v;
            if (!hold) target = target + (held ? jump : primary_fu_hz / primary_fz_hz * error_filtered);
            clamped = (target < primary_clamp_v);
            if (clamped) begin
                g2 = g2 + primary_clamp_v - target;
                target = primary_clamp_v;
            end

            // drive line, shared with the gate while drv is closed. During the
            // precharge the loop gate is open, a source of the way's own brings
            // the line to its level, and Cc tracks the line, so out equals the
            // line when the loop gate closes again.
            if (precharging) begin
                case (precharge_way)
                    1: precharge_level = row_level_v[row];
                    2: precharge_level = replica_gate;
                    default: precharge_level = gate + precharge_offset_v;
                endcase
                move = (precharge_level - line) * (1.0 - $exp(-step_s / precharge_tau_s));
                if (move > precharge_slew_up_v_per_s * step_s) move = precharge_slew_up_v_per_s * step_s;
                if (move < -precharge_slew_down_v_per_s * step_s) move = -precharge_slew_down_v_per_s * step_s;
                line = line + move;
                g2 = line - primary_follower_vgs_v;
                target = line;
                start_left = 0.0;
            end else if (open_loop) begin
                shadow = line_step(shadow, target, line_cap_f + store_cap_f);
                injected = 0.0;
                for (k = 1; k <= tone_count; k = k + 1)
                    injected = injected + tone_amp_v * $sin(2.0 * PI * k * tone_f0_hz * (t + step_s)
                                                            - PI * k * k / tone_count);
                line = line_start_v + injected;
                gate = line;
            end else if (drv) begin
                if (local_t - step_s < t_drv_on_s) begin
                    gate_before = gate;
                    line = (line_cap_f * line + store_cap_f * gate) / (line_cap_f + store_cap_f);
                    gate = line;
                    $fdisplay(event_file, "%0d %0d %.9e %.9e %.9e", row, pixel, t, gate_before, gate);
                end
                line = line_step(line, target, line_cap_f + store_cap_f);
                gate = line;
            end else begin
                if (local_t >= t_drv_off_s && local_t - step_s < t_drv_off_s) gate = gate + drv_release_v;
                line = line_step(line, target, line_cap_f);
            end
        end

        $fclose(out_file);
        $fclose(event_file);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Output, as ngspice wrdata pairs
    // ------------------------------------------------------------------------

    task write_sample;
        if (open_loop)
            $fdisplay(out_file, "%.9e %.9e %.9e %.9e %.9e %.9e", t, injected, t, shadow - line_start_v,
                      t, i_oled * 1e9);
        else if (row_count == 1 && PIXELS == 1)
            $fdisplay(out_file,
                      "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e",
                      t, sense, t, i_oled * 1e9, t, az ? vddl : 0.0, t, drv ? vddl : 0.0, t, 0.0, t, 0.0,
                      t, vcm_v, t, vb_v, t, vcm_v - chain_dark_v - y, t, line, t, gate);
        else
            $fdisplay(out_file,
                      "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %0d %.9e %.9e %.9e %.9e %.9e %.9e",
                      t, sense, t, i_oled * 1e9, t, az ? vddl : 0.0, t, drv ? vddl : 0.0, t, 0.0, t, 0.0,
                      t, vcm_v, t, vb_v, t, vcm_v - chain_dark_v - y, t, line, t, gate,
                      t, row, t, pixel_oled[0] * 1e9, t, (pixel == 0) ? gate : pixel_gate[0], t, g2);
    endtask

endmodule
