// letsample core, real-number model
`timescale 1ns/1ps

module ls_model (
    input  real  rail,
    input  logic clk,
    input  logic pd,
    input  logic seq_en,
    input  logic seq_track,
    input  logic test_sw,
    output real  out,
    output real  tline
);

    // Older values, not the tt fit: pass +model_params with the fit that `make model` writes. A
    // file named by +model_params=FILE, one "name value" pair a line, replaces any of them at
    // time 0; +model_noise=0 or 1 then sets noise.
    real k_att = 0.500001;              // att / rail at the pin
    real r_in_ohm = 2932.3;             // rail pin to vss through the attenuator
    real tau_track_ns = 3.948;          // att and hold together, switch closed
    real tau_att_ns = 2.257;            // att alone, switch open
    real kc_hold = 0.4565;              // att's immediate share of a rail step, switch open
    real kc_track = 0.1844;             // and with the switch closed
    real share_att = 0.4039;            // att side's part of the capacitance shared at track start
    real c_hold_pf = 2.987;             // hold node, with the switch's and buffer's parts
    real ft_ratio = 0.003982;           // att to hold through the open switch
    real ron0_ohm = 8.79;               // main switch on-resistance at 0.4 V
    real ron1_ohm_v = 12.91;            // its slope with the input
    real ron2_ohm_v2 = 26.01;           // its curvature
    real t_on_ns = 1.822;               // control rise to the switch closing
    real t_hold_ns = 1.327;             // control fall to hold begins (phi_m through vdd/2)
    real toff0_ps = 84.81;              // switch opens this long after hold begins, at 0.4 V
    real toff1_ps_v = 55.03;            // and moves with the input by this much a volt
    real toff2_ps_v2 = 0.0;             // its curvature
    real ped0_mv = -0.3621;             // charge residue on hold at 0.4 V
    real ped1_mv_v = 1.292;             // its slope
    real ped2_mv_v2 = -1.11;            // its curvature
    real kick = 0.1179;                 // hold moves by this part of the buffer's lag at opening
    real leak0_pa = -6.726;             // hold node leakage, att and hold equal
    real leak1_pa_v = 8.194;            // its growth with att less hold
    real buf_off_mv = -0.1169;          // buffer offset at 0.4 V out
    real buf_gain = 0.99999247;         // buffer gain, hold to out
    real buf_tau_ns = 3.31;             // buffer lag at fb on a ramp, first order
    real buf_sr_rise_v_ns = 0.05122;    // buffer slew rate at fb, rising
    real buf_sr_fall_v_ns = 0.0811;     // and falling
    real tau_out_ns = 2.32;             // RISO times out's load (1.15 kOhm, 2.02 pF), an estimate
    real t_wake_ns = 78.92;             // bias and buffer start-up after pd falls
    real rtg0_ohm = 421.0;              // test gate on-resistance at 0.4 V
    real rtg1_ohm_v = 594.0;            // its slope
    real rtg2_ohm_v2 = 1165.3;          // its curvature
    real c_tester_pf = 50.0;            // tester's load on tline
    real tline_park_v = 0.0;            // where the tester left tline
    real sigma_ktc_uv = 45.81;          // sampled noise on hold (.noise estimate)
    real sigma_buf_uv = 243.2;          // buffer noise at out (.noise estimate)
    real noise = 1.0;                   // 1 adds the noise estimates, 0 leaves them out
    real tick_ns = 0.5;                 // longest step between updates of out and tline

    integer seed = 1;

    // longest time over which a change of rail is spread
    localparam real SLOPE_NS = 1.0;

    // State
    real v_att, v_hold, v_fb, v_out, v_tline;
    real seg_t0, seg_t1, seg_r0, seg_slope, t_rail;
    real att_slope;
    real t_last;
    real buf_noise;
    logic closed;
    logic awake;
    logic phi_m;
    real t_release;

    // The switch follows seq_track in test mode; pd keeps it open.
    wire ctl = (seq_en === 1'b1) ? seq_track : clk;
    wire down = (pd !== 1'b0);

    function automatic real ron_ohm(input real v);
        real x;
        x = v - 0.4;
        return ron0_ohm + ron1_ohm_v * x + ron2_ohm_v2 * x * x;
    endfunction

    function automatic real residue_v(input real v);
        real x;
        x = v - 0.4;
        return 1e-3 * (ped0_mv + ped1_mv_v * x + ped2_mv_v2 * x * x);
    endfunction

    function automatic real rtg_ohm(input real v);
        real x;
        x = v - 0.4;
        return rtg0_ohm + rtg1_ohm_v * x + rtg2_ohm_v2 * x * x;
    endfunction

    function automatic real buf_target(input real v);
        return buf_gain * (v - 0.4) + 0.4 + 1e-3 * buf_off_mv;
    endfunction

    // The part of a gap at fb, decaying with buf_tau_ns, that out shows t ns later through its
    // own pole
    function automatic real out_share(input real t);
        if ($abs(buf_tau_ns - tau_out_ns) < 1e-6 * tau_out_ns)
            return t / tau_out_ns * $exp(-t / tau_out_ns);
        return buf_tau_ns / (buf_tau_ns - tau_out_ns) * ($exp(-t / buf_tau_ns) - $exp(-t / tau_out_ns));
    endfunction

    function automatic real normal();
        integer draw;
        draw = $dist_normal(seed, 0, 1000000);
        return draw / 1.0e6;
    endfunction

    // Read the parameter file
    task automatic load_params(input string path);
        integer fd, n, count;
        string name, line;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "ls_model: can't open parameter file %s", path);
        count = 0;
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            if (n <= 0) continue;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            n = $sscanf(line, "%s %f", name, value);
            if (n != 2) $fatal(1, "ls_model: %s: can't read line '%s'", path, line);
            if (name == "k_att") k_att = value;
            else if (name == "r_in_ohm") r_in_ohm = value;
            else if (name == "tau_track_ns") tau_track_ns = value;
            else if (name == "tau_att_ns") tau_att_ns = value;
            else if (name == "kc_hold") kc_hold = value;
            else if (name == "kc_track") kc_track = value;
            else if (name == "share_att") share_att = value;
            else if (name == "c_hold_pf") c_hold_pf = value;
            else if (name == "ft_ratio") ft_ratio = value;
            else if (name == "ron0_ohm") ron0_ohm = value;
            else if (name == "ron1_ohm_v") ron1_ohm_v = value;
            else if (name == "ron2_ohm_v2") ron2_ohm_v2 = value;
            else if (name == "t_on_ns") t_on_ns = value;
            else if (name == "t_hold_ns") t_hold_ns = value;
            else if (name == "toff0_ps") toff0_ps = value;
            else if (name == "toff1_ps_v") toff1_ps_v = value;
            else if (name == "toff2_ps_v2") toff2_ps_v2 = value;
            else if (name == "ped0_mv") ped0_mv = value;
            else if (name == "ped1_mv_v") ped1_mv_v = value;
            else if (name == "ped2_mv_v2") ped2_mv_v2 = value;
            else if (name == "kick") kick = value;
            else if (name == "leak0_pa") leak0_pa = value;
            else if (name == "leak1_pa_v") leak1_pa_v = value;
            else if (name == "buf_off_mv") buf_off_mv = value;
            else if (name == "buf_gain") buf_gain = value;
            else if (name == "buf_tau_ns") buf_tau_ns = value;
            else if (name == "buf_sr_rise_v_ns") buf_sr_rise_v_ns = value;
            else if (name == "buf_sr_fall_v_ns") buf_sr_fall_v_ns = value;
            else if (name == "tau_out_ns") tau_out_ns = value;
            else if (name == "t_wake_ns") t_wake_ns = value;
            else if (name == "rtg0_ohm") rtg0_ohm = value;
            else if (name == "rtg1_ohm_v") rtg1_ohm_v = value;
            else if (name == "rtg2_ohm_v2") rtg2_ohm_v2 = value;
            else if (name == "c_tester_pf") c_tester_pf = value;
            else if (name == "tline_park_v") tline_park_v = value;
            else if (name == "sigma_ktc_uv") sigma_ktc_uv = value;
            else if (name == "sigma_buf_uv") sigma_buf_uv = value;
            else if (name == "noise") noise = value;
            else if (name == "tick_ns") tick_ns = value;
            else if (name == "seed") seed = $rtoi(value);
            else $fatal(1, "ls_model: %s: unknown parameter '%s'", path, name);
            count = count + 1;
        end
        $fclose(fd);
        if (tau_track_ns <= 0 || tau_att_ns <= 0 || c_hold_pf <= 0 || buf_tau_ns <= 0
            || tau_out_ns <= 0 || buf_sr_rise_v_ns <= 0 || buf_sr_fall_v_ns <= 0
            || c_tester_pf <= 0 || tick_ns <= 0)
            $fatal(1, "ls_model: %s: a time constant, capacitance, slew rate or tick is not positive", path);
        $display("ls_model: %0d parameters from %s", count, path);
    endtask

    // The rail as the model sees it: a straight line from where it was towards each new value,
    // over the time since the value before (at most SLOPE_NS), then flat
    function automatic real rail_at(input real t);
        return seg_r0 + seg_slope * ((t < seg_t1 ? t : seg_t1) - seg_t0);
    endfunction

    // att over d ns of a rail that starts at r_a and moves s V/ns: the attenuator passes kc of a
    // rail change at once and settles to k_att of it with tau
    task automatic settle_att(input real d, input real r_a, input real s);
        real kc, tau, w, r_b;
        kc = closed ? kc_track : kc_hold;
        tau = closed ? tau_track_ns : tau_att_ns;
        r_b = r_a + s * d;
        w = v_att - kc * r_a;
        w = (k_att - kc) * (r_b - s * tau) + (w - (k_att - kc) * (r_a - s * tau)) * $exp(-d / tau);
        v_att = kc * r_b + w;
        att_slope = kc * s + ((k_att - kc) * r_b - w) / tau;
    endtask

    // Bring every node up to now
    task automatic advance();
        real span, dt, t_bend, target, e, sr, t_slew, span_slew, ramp, tau_tl, att_before;
        span = $realtime - t_last;
        dt = span;
        att_before = v_att;

        // att along the rail's line, then along its flat
        if (span > 0.0) begin
            t_bend = (seg_t1 > t_last) ? ((seg_t1 < $realtime) ? seg_t1 : $realtime) : t_last;
            if (t_bend > t_last) settle_att(t_bend - t_last, rail_at(t_last), seg_slope);
            if ($realtime > t_bend) settle_att($realtime - t_bend, rail_at(t_bend), 0.0);
        end
        t_last = $realtime;

        if (closed) begin
            // track: hold lags att by Ron CH
            v_hold = v_att - 1e-3 * ron_ohm(v_att) * c_hold_pf * att_slope;
        end else begin
            // hold: att reaches hold through the open switch, and hold droops by its leakage
            v_hold = v_hold + ft_ratio * (v_att - att_before)
                + 1e-9 * (leak0_pa + leak1_pa_v * (v_att - v_hold)) * dt / c_hold_pf;
        end

        // buffer: fb lags its target in first order within the slew rates, and out follows fb
        // through RISO's pole. Both are off in power-down and until the buffer wakes.
        if (down || !awake) begin
            v_fb = 0.0;
            v_out = 0.0;
        end else if (dt > 0.0) begin
            target = buf_target(v_hold) + buf_noise;
            e = target - v_fb;
            sr = (e > 0) ? buf_sr_rise_v_ns : buf_sr_fall_v_ns;
            t_slew = ($abs(e) - sr * buf_tau_ns) / sr;

            // slew: fb ramps, out follows the ramp
            if (t_slew > 0) begin
                span_slew = (t_slew < dt) ? t_slew : dt;
                ramp = (e > 0) ? sr : -sr;
                v_out = v_fb + ramp * (span_slew - tau_out_ns)
                    + (v_out - v_fb + ramp * tau_out_ns) * $exp(-span_slew / tau_out_ns);
                v_fb = v_fb + ramp * span_slew;
                dt = dt - span_slew;
            end

            // settle: fb's gap decays, out follows it
            if (dt > 0) begin
                e = target - v_fb;
                v_out = target + (v_out - target) * $exp(-dt / tau_out_ns) - e * out_share(dt);
                v_fb = target - e * $exp(-dt / buf_tau_ns);
            end
        end

        // test line: fb through the test gate into the tester; it stays where it is while the
        // gate is off or the buffer is not awake
        if (test_sw === 1'b1 && !down && awake && span > 0.0) begin
            tau_tl = 1e-3 * rtg_ohm(v_fb) * c_tester_pf;
            v_tline = v_fb + (v_tline - v_fb) * $exp(-span / tau_tl);
        end

        out = v_out;
        tline = v_tline;
    endtask

    // Switch opens: sample att, with the residue, the buffer's kick and kT/C noise. The kick
    // takes the lag at fb, where the input pair sees the loop's error. The buffer's noise for
    // this hold is drawn after it.
    task automatic open_switch();
        real lag;
        advance();
        if (!closed) return;
        closed = 1'b0;
        lag = (awake && !down) ? buf_target(v_hold) + buf_noise - v_fb : 0.0;
        v_hold = v_hold + residue_v(v_hold) + kick * lag;
        if (noise != 0.0) begin
            v_hold = v_hold + 1e-6 * sigma_ktc_uv * normal();
            buf_noise = 1e-6 * sigma_buf_uv * normal();
        end
    endtask

    // Switch closes: att and hold share charge, then settle together
    task automatic close_switch();
        advance();
        if (closed || down) return;
        closed = 1'b1;
        v_att = share_att * v_att + (1.0 - share_att) * v_hold;
        v_hold = v_att;
    endtask

    // Start at rest, powered unless pd is high
    initial begin
        string path;
        real noise_arg;
        if ($value$plusargs("model_params=%s", path)) load_params(path);
        if ($value$plusargs("model_noise=%f", noise_arg)) noise = noise_arg;
        seg_t0 = 0.0;
        seg_t1 = 0.0;
        seg_r0 = rail;
        seg_slope = 0.0;
        t_rail = 0.0;
        att_slope = 0.0;
        v_att = k_att * rail;
        v_hold = v_att;
        v_tline = tline_park_v;
        tline = v_tline;
        buf_noise = 0.0;
        t_last = $realtime;
        closed = 1'b0;
        phi_m = 1'b0;
        awake = (pd !== 1'b1);
        t_release = 0.0;
        v_fb = awake ? buf_target(v_hold) : 0.0;
        v_out = v_fb;
        out = v_out;
    end

    // Keep out and tline fresh between events
    always begin
        #(tick_ns);
        advance();
    end

    // A new rail value starts a new line
    always @(rail) begin
        real length;
        advance();
        length = $realtime - t_rail;
        if (length > SLOPE_NS) length = SLOPE_NS;
        if (length < 0.001) length = 0.001;
        seg_r0 = rail_at($realtime);
        seg_t0 = $realtime;
        seg_t1 = $realtime + length;
        seg_slope = (rail - seg_r0) / length;
        t_rail = $realtime;
    end
    always @(test_sw) advance();

    // Track: the switch closes after the clock path's delay
    always @(posedge ctl) begin
        if (!down) begin
            fork
                begin
                    #(t_on_ns);
                    if (ctl === 1'b1 && !down) begin
                        phi_m = 1'b1;
                        close_switch();
                    end
                end
            join_none
        end
    end

    // Hold: phi_m falls t_hold_ns after the control; the switch opens at its threshold, which
    // moves with the input
    always @(negedge ctl) begin
        real t_open, x;
        advance();
        x = v_att - 0.4;
        t_open = t_hold_ns + 1e-3 * (toff0_ps + toff1_ps_v * x + toff2_ps_v2 * x * x);
        if (t_open < 0.0) t_open = 0.0;
        fork
            begin
                #(t_open);
                open_switch();
            end
            begin
                #(t_hold_ns);
                advance();
                phi_m = 1'b0;
            end
        join_none
    end

    // Power-down: the switch opens and the buffer stops; on release the switch follows the
    // control again, and the buffer wakes t_wake_ns later
    always @(down) begin
        advance();
        if ($realtime == 0.0) begin
            awake = !down;
        end else if (down) begin
            awake = 1'b0;
            phi_m = 1'b0;
            if (closed) begin
                closed = 1'b0;
                v_hold = v_hold + residue_v(v_hold);
            end
        end else begin
            t_release = $realtime;
            fork
                begin
                    #(t_on_ns);
                    if (ctl === 1'b1 && !down) begin
                        phi_m = 1'b1;
                        close_switch();
                    end
                end
                begin
                    #(t_wake_ns);
                    if (!down && $realtime - t_release >= t_wake_ns - 0.002) begin
                        advance();
                        awake = 1'b1;
                    end
                end
            join_none
        end
        out = v_out;
    end

endmodule
