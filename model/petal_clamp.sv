// Real-number model of the clamp

`timescale 1ns / 1fs

module petal_clamp_model (
    input  logic       fire,
    input  logic       step,
    input  logic       sense_en,
    input  logic       keep_off,
    input  logic [1:0] vref_sel,
    output logic       sense_out,
    output logic       rail_low,
    output logic       source_high
);

    // Fourth-order HBM tester of Verhaege et al., "Analysis of HBM ESD testers and
    // specifications using a fourth-order lumped element model", and the 10 pF board
    localparam real C_HBM   = 100e-12;
    localparam real R_HBM   = 1.5e3;
    localparam real L_HBM   = 7.5e-6;
    localparam real C_STRAY = 1e-12;
    localparam real C_BOARD = 10e-12;

    // Production tester in test mode
    localparam real V_TESTER    = 3.3;
    localparam real R_TESTER    = 10.0;
    localparam real T_TESTER_UP = 2e-6;
    localparam real C_DOMAIN    = 1e-9;

    // Tester's reference levels for vref_sel, and its settling through 1 kohm onto 50 pF
    localparam real V_REF_NORMAL = 0.15;
    localparam real V_REF_LOW    = 0.05;
    localparam real V_REF_CHECK  = -0.1;
    localparam real T_REF        = 50e-9;

    localparam real K_OVER_Q = 8.617333e-5;

    // Node order of the solved system
    localparam int RAIL = 0;
    localparam int GATE = 1;
    localparam int KICK = 2;
    localparam int RC   = 3;
    localparam int N    = 4;

    // Parameters of this run, from the block simulations
    real temperature_c;
    real slices;
    real clamp_is, clamp_vt, clamp_n, clamp_theta, clamp_lambda;
    real trigger_is, trigger_vt, trigger_n, trigger_theta, trigger_lambda;
    real hold_is, hold_vt, hold_n, hold_theta, hold_lambda;
    real hold_gate_share;
    real r_det, r_bleed, r_divider;
    real keeper_g, keeper_release_v, keeper_tau;
    real injector_i_max, injector_v_knee;
    real comparator_trip_v, comparator_delay;
    real sag_fall_v, sag_rise_v;
    real c_det, r_return, plate_up_ratio, plate_tau, plate_delay;
    real source_trip_v, source_delay;
    real slice_cgg_off, slice_cgg_on, slice_cdg_off, slice_cdg_on, slice_cap_v, slice_cap_w, slice_cgd;
    real slice_cdd;
    real c_rail, c_gate, c_kick, c_rc;
    real c_rail_gate, c_rail_kick, c_rail_rc, c_gate_kick, c_gate_rc, c_kick_rc;
    real c_rc_off, c_kick_rc_off, trigger_cap_v, trigger_cap_w;

    // Run settings
    bit  test_mode;
    real kv;
    real h;
    real ut;
    real r_source;

    // State, and the solver's work arrays
    real v[N];
    real x[N];
    real cap[N][N];
    real jac[N][N];
    real rhs[N];
    real v_charged;
    real v_stray;
    real i_coil;
    real keep;
    real now;
    real i_clamp;
    real v_source;
    real plate;
    real plate_moved;
    real step_at;
    bit  step_seen;
    bit  drive;
    real source_rise_at;
    real sense_rise_at;
    real rail_min;
    real source_max;
    real vref;

    // Take one parameter from the plusargs; a missing one stops the run
    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model: +%s=VALUE is missing", name);
        return value;
    endfunction

    task automatic load_parameters;
        temperature_c     = required("temperature_c");
        slices            = required("slices");
        clamp_is          = required("clamp_is");
        clamp_vt          = required("clamp_vt");
        clamp_n           = required("clamp_n");
        clamp_theta       = required("clamp_theta");
        clamp_lambda      = required("clamp_lambda");
        trigger_is        = required("trigger_is");
        trigger_vt        = required("trigger_vt");
        trigger_n         = required("trigger_n");
        trigger_theta     = required("trigger_theta");
        trigger_lambda    = required("trigger_lambda");
        hold_is           = required("hold_is");
        hold_vt           = required("hold_vt");
        hold_n            = required("hold_n");
        hold_theta        = required("hold_theta");
        hold_lambda       = required("hold_lambda");
        hold_gate_share   = required("hold_gate_share");
        r_det             = required("r_det");
        r_bleed           = required("r_bleed");
        r_divider         = required("r_divider");
        keeper_g          = required("keeper_g");
        keeper_release_v  = required("keeper_release_v");
        keeper_tau        = required("keeper_tau");
        injector_i_max    = required("injector_i_max");
        injector_v_knee   = required("injector_v_knee");
        comparator_trip_v = required("comparator_trip_v");
        comparator_delay  = required("comparator_delay");
        sag_fall_v        = required("sag_fall_v");
        sag_rise_v        = required("sag_rise_v");
        c_det             = required("c_det");
        r_return          = required("r_return");
        plate_up_ratio    = required("plate_up_ratio");
        plate_tau         = required("plate_tau");
        plate_delay       = required("plate_delay");
        source_trip_v     = required("source_trip_v");
        source_delay      = required("source_delay");
        slice_cgg_off     = required("slice_cgg_off");
        slice_cgg_on      = required("slice_cgg_on");
        slice_cdg_off     = required("slice_cdg_off");
        slice_cdg_on      = required("slice_cdg_on");
        slice_cap_v       = required("slice_cap_v");
        slice_cap_w       = required("slice_cap_w");
        slice_cgd         = required("slice_cgd");
        slice_cdd         = required("slice_cdd");
        c_rail            = required("c_rail");
        c_gate            = required("c_gate");
        c_kick            = required("c_kick");
        c_rc              = required("c_rc");
        c_rail_gate       = required("c_rail_gate");
        c_rail_kick       = required("c_rail_kick");
        c_rail_rc         = required("c_rail_rc");
        c_gate_kick       = required("c_gate_kick");
        c_gate_rc         = required("c_gate_rc");
        c_kick_rc         = required("c_kick_rc");
        c_rc_off          = required("c_rc_off");
        c_kick_rc_off     = required("c_kick_rc_off");
        trigger_cap_v     = required("trigger_cap_v");
        trigger_cap_w     = required("trigger_cap_w");
    endtask

    // ln(1 + e^x) without overflow
    function automatic real softplus(input real x);
        return (x > 40.0) ? x : $ln(1.0 + $exp(x));
    endfunction

    function automatic real sigmoid(input real x);
        return 1.0 / (1.0 + $exp(-x));
    endfunction

    // EKV channel current, bulk-referenced, with mobility and length modulation
    //   I = Is [F(vp) - F(vp - vd)] (1 + lambda vd) / (1 + theta vp+),  F(x) = ln^2(1 + e^(x / 2Ut))
    function automatic real channel(input real is, input real vt, input real n,
                                    input real theta, input real lambda,
                                    input real vg, input real vd);
        real vp;
        real forward;
        real reverse;
        vp      = (vg - vt) / n;
        forward = softplus(vp / (2.0 * ut)) ** 2;
        reverse = softplus((vp - vd) / (2.0 * ut)) ** 2;
        return is * (forward - reverse) * (1.0 + lambda * vd) / (1.0 + theta * 0.05 * softplus(vp / 0.05));
    endfunction

    // Clamp, all slices in parallel, its source lifted by the source path
    //   I = slices Ich(gate - vs, rail - vs),  vs = r_source I,  solved for vs by Newton
    function automatic real clamp_current(input real gate, input real rail);
        real vs;
        real error;
        real slope;
        vs = 0.0;
        if (r_source <= 0.0)
            return slices * channel(clamp_is, clamp_vt, clamp_n, clamp_theta, clamp_lambda, gate, rail);
        for (int iteration = 0; iteration < 8; iteration++) begin
            error = vs - r_source * slices * channel(clamp_is, clamp_vt, clamp_n, clamp_theta, clamp_lambda,
                                                      gate - vs, rail - vs);
            slope = 1.0 - r_source * slices
                    * (channel(clamp_is, clamp_vt, clamp_n, clamp_theta, clamp_lambda, gate - vs - 1e-6, rail - vs - 1e-6)
                       - channel(clamp_is, clamp_vt, clamp_n, clamp_theta, clamp_lambda, gate - vs, rail - vs)) / 1e-6;
            vs = vs - error / slope;
        end
        return vs / r_source;
    endfunction

    // Trigger PMOS, source and well on the rail, gate on rc, drain on kick
    function automatic real trigger_current(input real rail, input real rc, input real kick);
        return channel(trigger_is, trigger_vt, trigger_n, trigger_theta, trigger_lambda,
                       rail - rc, rail - kick);
    endfunction

    // Hold diode from kick to gate; it conducts one way only
    function automatic real hold_current(input real kick, input real gate);
        real forward;
        forward = kick - gate;
        if (forward <= 0.0) return 0.0;
        return channel(hold_is, hold_vt, hold_n, hold_theta, hold_lambda, forward, forward);
    endfunction

    // Gate capacitance of one slice, off to inverted
    function automatic real slice_cgg(input real gate);
        return slice_cgg_off + (slice_cgg_on - slice_cgg_off) * sigmoid((gate - slice_cap_v) / slice_cap_w);
    endfunction

    // Drain charge against the gate; in inversion the channel shares its charge with the drain
    function automatic real slice_cdg(input real gate);
        return slice_cdg_off + (slice_cdg_on - slice_cdg_off) * sigmoid((gate - slice_cap_v) / slice_cap_w);
    endfunction

    // Source into the rail: the HBM coil, or the tester behind its resistor
    function automatic real source_current(input real rail, input real t);
        real tester;
        if (!test_mode) return i_coil;
        tester = V_TESTER * ((t < T_TESTER_UP) ? t / T_TESTER_UP : 1.0);
        return (tester - rail) / R_TESTER;
    endfunction

    // Currents into each node from everything but capacitance
    task automatic node_currents(input real rail, input real gate, input real kick, input real rc,
                                 input real t, output real f_rail, output real f_gate,
                                 output real f_kick, output real f_rc);
        real i_trig;
        real i_hold;
        real i_det;
        real i_inj;
        real i_keeper;
        i_trig   = trigger_current(rail, rc, kick);
        i_hold   = hold_current(kick, gate);
        i_det    = (rail - rc) / r_det;
        i_inj    = (test_mode && fire) ? injector_i_max * $tanh(rc / injector_v_knee) : 0.0;
        i_keeper = keeper_g * keep * gate;
        f_rail = source_current(rail, t) - clamp_current(gate, rail) - i_trig - i_det - plate / r_return;
        f_gate = hold_gate_share * i_hold - gate / r_bleed - gate / r_divider - i_keeper;
        f_kick = i_trig - i_hold;
        f_rc   = i_det - i_inj + c_det * plate_moved / h;
    endtask

    // Share of the trigger's channel that is inverted, from its gate-source voltage
    function automatic real trigger_inverted(input real rail, input real rc);
        return sigmoid((rail - rc - trigger_cap_v) / trigger_cap_w);
    endfunction

    // Capacitance matrix at the present node voltages
    // A MOS transistor's transcapacitances are not reciprocal, so the rail's row takes the slice's
    // drain-gate term and the gate's row its gate-drain term. The other couplings are symmetric.
    // The trigger's channel adds to rc and to its coupling with kick only once it inverts, so a
    // kick from the rail starts with the smaller values.
    task automatic capacitance(input real rail, input real gate, input real rc);
        real off;
        off = 1.0 - trigger_inverted(rail, rc);
        cap[RAIL][RAIL] = C_BOARD + (test_mode ? C_DOMAIN : 0.0) + slices * slice_cdd + c_rail;
        cap[GATE][GATE] = slices * slice_cgg(gate) + c_gate;
        cap[KICK][KICK] = c_kick - off * (c_kick_rc_off - c_kick_rc);
        cap[RC][RC]     = c_rc - off * (c_rc - c_rc_off);
        cap[RAIL][KICK] = c_rail_kick;
        cap[RAIL][RC]   = c_rail_rc;
        cap[GATE][KICK] = c_gate_kick;
        cap[GATE][RC]   = c_gate_rc;
        cap[KICK][RC]   = c_kick_rc + off * (c_kick_rc_off - c_kick_rc);
        for (int row = 0; row < N; row++)
            for (int col = 0; col < row; col++)
                cap[row][col] = cap[col][row];
        cap[RAIL][GATE] = -slices * slice_cdg(gate) + c_rail_gate;
        cap[GATE][RAIL] = -slices * slice_cgd + c_rail_gate;
    endtask

    // Solve jac dv = rhs in place by Gaussian elimination with partial pivoting
    task automatic eliminate;
        real factor;
        real swap;
        int  pivot;
        for (int col = 0; col < N; col++) begin
            pivot = col;
            for (int row = col + 1; row < N; row++)
                if ((jac[row][col] < 0 ? -jac[row][col] : jac[row][col]) >
                    (jac[pivot][col] < 0 ? -jac[pivot][col] : jac[pivot][col])) pivot = row;
            for (int k = 0; k < N; k++) begin
                swap = jac[col][k]; jac[col][k] = jac[pivot][k]; jac[pivot][k] = swap;
            end
            swap = rhs[col]; rhs[col] = rhs[pivot]; rhs[pivot] = swap;
            for (int row = col + 1; row < N; row++) begin
                factor = jac[row][col] / jac[col][col];
                for (int k = col; k < N; k++) jac[row][k] -= factor * jac[col][k];
                rhs[row] -= factor * rhs[col];
            end
        end
        for (int row = N - 1; row >= 0; row--) begin
            for (int k = row + 1; k < N; k++) rhs[row] -= jac[row][k] * rhs[k];
            rhs[row] /= jac[row][row];
        end
    endtask

    // Advance the tester network one step, explicitly; it is slow beside the step
    task automatic step_network(input real t);
        real v_source;
        real i_resistor;
        if (test_mode) return;
        v_source   = (t < 1e-9) ? 0.0 : ((t < 1.1e-9) ? kv * 1e3 * (t - 1e-9) / 0.1e-9 : kv * 1e3);
        i_resistor = (v_source - v_charged - v_stray) / R_HBM;
        v_charged += h * i_resistor / C_HBM;
        v_stray   += h * (i_resistor - i_coil) / C_STRAY;
        i_coil    += h * (v_stray - v[RAIL]) / L_HBM;
    endtask

    // Relax the keeper toward its state; the gate above the release voltage or keep_off turns it off
    task automatic step_keeper();
        real target;
        target = (!keep_off && v[GATE] < keeper_release_v) ? 1.0 : 0.0;
        // Scale the keeper down below 1 V of rail, because keep comes from the rail through R_keep.
        if (v[RAIL] < 1.0) target = target * v[RAIL];
        keep += h * (target - keep) / keeper_tau;
    endtask

    // Move C_det's far plate: the driver lifts it to a share of the rail while step is high,
    // and the return pulls it to vss; either way it follows with one time constant after a delay
    task automatic step_plate(input real t);
        real target;
        real earlier;
        if (step !== step_seen) begin
            step_seen = step;
            step_at   = t;
        end
        if (t >= step_at + plate_delay) drive = step_seen;
        earlier     = plate;
        target      = (test_mode && drive) ? plate_up_ratio * v[RAIL] : 0.0;
        plate       = plate + (target - plate) * (1.0 - $exp(-h / plate_tau));
        plate_moved = plate - earlier;
    endtask

    // Advance the nodes by linearised backward Euler: (C/h - J) dv = f(v)
    task automatic step_nodes(input real t);
        real f[N];
        real f_moved[N];
        real delta;

        delta = 1e-6;
        capacitance(v[RAIL], v[GATE], v[RC]);
        for (int k = 0; k < N; k++) x[k] = v[k];
        node_currents(x[RAIL], x[GATE], x[KICK], x[RC], t, f[RAIL], f[GATE], f[KICK], f[RC]);
        for (int col = 0; col < N; col++) begin
            for (int k = 0; k < N; k++) x[k] = v[k];
            x[col] += delta;
            node_currents(x[RAIL], x[GATE], x[KICK], x[RC], t,
                          f_moved[RAIL], f_moved[GATE], f_moved[KICK], f_moved[RC]);
            for (int row = 0; row < N; row++)
                jac[row][col] = cap[row][col] / h - (f_moved[row] - f[row]) / delta;
        end
        for (int k = 0; k < N; k++) rhs[k] = f[k];
        eliminate;
        for (int k = 0; k < N; k++) v[k] += rhs[k];
    endtask

    // Settle the tester's reference toward the level that vref_sel asks for
    task automatic step_reference();
        real target;
        case (vref_sel)
            2'd1:    target = V_REF_LOW;
            2'd2:    target = V_REF_CHECK;
            default: target = V_REF_NORMAL;
        endcase
        vref = vref + (target - vref) * (1.0 - $exp(-h / T_REF));
    endtask

    // Compare the gate and the rail in test mode
    // The trip on the gate and both sag thresholds are fitted at the normal reference and
    // scale with it, because each compares a divided node with vref.
    task automatic step_comparators(input real t);
        real trip;
        real scale;
        scale = vref / V_REF_NORMAL;
        trip  = comparator_trip_v * scale;
        if (!sense_en) begin
            sense_out     = 1'b0;
            rail_low      = 1'b0;
            sense_rise_at = -1.0;
            return;
        end
        if (!sense_out && v[GATE] > trip) begin
            if (sense_rise_at < 0.0) sense_rise_at = t + comparator_delay;
            if (t >= sense_rise_at) sense_out = 1'b1;
        end else if (!sense_out) begin
            sense_rise_at = -1.0;
        end else if (v[GATE] < trip) begin
            sense_out     = 1'b0;
            sense_rise_at = -1.0;
        end
        if (!rail_low && v[RAIL] < sag_fall_v * scale) rail_low = 1'b1;
        else if (rail_low && v[RAIL] > sag_rise_v * scale) rail_low = 1'b0;
    endtask

    // Compare vssc at the pin with vss against the trip set by vref
    task automatic step_source_check(input real t);
        real current;
        real trip;
        trip = source_trip_v + vref - V_REF_NORMAL;
        if (!sense_en) begin
            source_high    = 1'b0;
            source_rise_at = -1.0;
            return;
        end
        current  = clamp_current(v[GATE], v[RAIL]);
        v_source = r_source * current;
        if (!source_high && v_source > trip) begin
            if (source_rise_at < 0.0) source_rise_at = t + source_delay;
            if (t >= source_rise_at) source_high = 1'b1;
        end else if (!source_high) begin
            source_rise_at = -1.0;
        end else if (v_source < trip) begin
            source_high    = 1'b0;
            source_rise_at = -1.0;
        end
    endtask

    // Run from the plusargs until the simulation ends
    string  wave_file;
    integer wave;
    integer every;
    integer steps;
    real    step_ps;

    initial begin
        load_parameters;
        test_mode = $test$plusargs("test");
        if (!test_mode && !$value$plusargs("kv=%f", kv)) $fatal(1, "model: +kv=N or +test is required");
        if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = test_mode ? 100.0 : 20.0;
        h = step_ps * 1e-12;
        if (!$value$plusargs("r_source=%f", r_source)) r_source = 0.0;
        every = 1;
        void'($value$plusargs("every=%d", every));
        ut = K_OVER_Q * (temperature_c + 273.15);

        wave = 0;
        if ($value$plusargs("wave=%s", wave_file)) begin
            wave = $fopen(wave_file, "w");
            if (wave == 0) $fatal(1, "model: cannot write %s", wave_file);
            $fdisplay(wave, "time,rail,gate,kick,rc,clamp,plate");
        end

        for (int k = 0; k < N; k++) v[k] = 0.0;
        v_charged     = 0.0;
        v_stray       = 0.0;
        i_coil        = 0.0;
        keep          = 0.0;
        sense_out     = 1'b0;
        rail_low      = 1'b0;
        sense_rise_at = -1.0;
        source_high   = 1'b0;
        source_rise_at = -1.0;
        v_source      = 0.0;
        plate         = 0.0;
        plate_moved   = 0.0;
        step_seen     = 1'b0;
        drive         = 1'b0;
        step_at       = -1.0;
        rail_min      = 1e9;
        source_max    = 0.0;
        vref          = V_REF_NORMAL;
        steps         = 0;

        forever begin
            #(step_ps * 1e-3);
            now = $realtime * 1e-9;
            step_network(now);
            step_keeper();
            step_plate(now);
            step_nodes(now);
            step_reference();
            step_comparators(now);
            step_source_check(now);
            if (sense_en && v[RAIL] < rail_min) rail_min = v[RAIL];
            if (v_source > source_max) source_max = v_source;
            steps++;
            if (wave != 0 && steps % every == 0) begin
                i_clamp = clamp_current(v[GATE], v[RAIL]);
                $fdisplay(wave, "%.6e,%.6e,%.6e,%.6e,%.6e,%.6e,%.6e", now, v[RAIL], v[GATE], v[KICK], v[RC], i_clamp, plate);
            end
        end
    end

endmodule
