// Real-number model of the converter that steps from one pulse event to the next around the RTL of cal_ctrl.
`timescale 1ns / 1ps

module taubuck_model (
    input  logic       clk,
    input  logic       en,
    output logic       cal_done,
    output logic [4:0] trim
);

    // BOARD AND OPERATING POINT
    real vin, vlogic, vref;            // V
    real inductance;                   // H
    real dcr;                          // ohm, inductor series resistance
    real capacitance;                  // F
    real load_current;                 // A
    real load_resistance;              // ohm, 0 for none

    // PULSE, FROM THE ON-TIME BENCH AT THIS CORNER AND VIN
    real on_time;                      // s, SW1 on; the ramp follows LX, so it does not move with OUT
    real r_sw1, r_sw2;                 // ohm
    real detect_current_mid;           // A, inductor current as zc rises on code 16
    real loop_delay;                   // s, zc rise to SW2's gate at VIN/2
    real done_delay;                   // s, SW2 off to pulse_done
    real strobe_delay;                 // s, SW2 off to the latch's strobe
    real wait_time;                    // s, pulse_done to the next regulation pulse
    real pulse_energy_vin;             // J a pulse from VIN beyond VIN times the phase A charge
    real pulse_energy_vlogic;          // J a pulse from VLOGIC

    // DETECTOR, FROM ITS BLOCK BENCH
    real threshold_low, threshold_mid, threshold_high;   // V at LX, static, codes 0, 16 and 31
    real detector_offset;              // V added to every threshold (logic bench cases)

    // COMPARATOR, FROM ITS BLOCK BENCH
    real comparator_offset;            // V above VREF
    real startup_offset;               // V below VREF while startup is high
    real comparator_delay_rise;        // s, OUT falling through the threshold to cmp_low rising
    real comparator_delay_fall;        // s, OUT rising through the threshold to cmp_low falling

    // BIAS AND QUIESCENT CURRENTS, FROM THE BIAS AND COMPARATOR BENCHES
    real bias_delay;                   // s, EN to bias_ok
    real quiescent_vin, quiescent_vlogic;  // A

    // DESIGN VALUES
    real timeout_time;                 // s, phase B timeout of the sequencer
    real diode_drop;                   // V, body diode carrying a residual current
    real flip_current;                 // A, inductor current at SW2 off where the latch flips
    real latch_noise;                  // A rms, spread of the latch's flip point (logic bench)
    integer latch_seed;

    // STATE
    real out;                          // V
    real current;                      // A in the inductor, positive toward OUT
    real energy_vin, energy_vlogic, energy_load;   // J
    real last_update;                  // s
    integer pulses, calibration_pulses, timeouts;

    localparam int IDLE = 0, PHASE_A = 1, PHASE_B = 2, PHASE_C = 3;
    int phase;
    real phase_end;                    // s, end of the running phase
    real detect_current;               // A, trip current of the running pulse
    real phase_b_start;

    // LOGIC PORTS
    logic bias_ok, cmp_low, late, timeout, pulse_done;
    logic run, startup, cal_mode, cal_pulse;
    logic ready;                       // the wait has passed
    logic cmp_target;
    real ready_at, done_at, strobe_at, comparator_at;   // s, pending events, -1 for none
    logic strobe_value, comparator_value;
    real switch_off_current;           // A at the last SW2 opening
    real bias_at;                      // s, bias_ok due, -1 for none
    logic en_seen = 1'b0;

    cal_ctrl logic_core (
        .clk(clk), .en(en), .bias_ok(bias_ok), .cmp_low(cmp_low), .late(late),
        .timeout(timeout), .pulse_done(pulse_done), .run(run), .startup(startup),
        .cal_mode(cal_mode), .cal_pulse(cal_pulse), .cal_done(cal_done), .trim(trim)
    );

    // PARAMETERS
    // Every value comes on the command line as +name=value, and a missing one stops the run.
    task automatic need(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model: no +%s", name);
    endtask

    task load_parameters;
        real seed;
        need("vin", vin); need("vlogic", vlogic); need("vref", vref);
        need("inductance", inductance); need("dcr", dcr); need("capacitance", capacitance);
        need("load_current", load_current); need("load_resistance", load_resistance);
        need("on_time", on_time); need("r_sw1", r_sw1); need("r_sw2", r_sw2);
        need("detect_current_mid", detect_current_mid); need("loop_delay", loop_delay);
        need("done_delay", done_delay); need("strobe_delay", strobe_delay);
        need("wait_time", wait_time);
        need("pulse_energy_vin", pulse_energy_vin); need("pulse_energy_vlogic", pulse_energy_vlogic);
        need("threshold_low", threshold_low); need("threshold_mid", threshold_mid);
        need("threshold_high", threshold_high);
        need("comparator_offset", comparator_offset); need("startup_offset", startup_offset);
        need("comparator_delay_rise", comparator_delay_rise);
        need("comparator_delay_fall", comparator_delay_fall);
        need("bias_delay", bias_delay);
        need("quiescent_vin", quiescent_vin); need("quiescent_vlogic", quiescent_vlogic);
        need("timeout_time", timeout_time); need("diode_drop", diode_drop);
        need("flip_current", flip_current); need("out_start", out);
        if (!$value$plusargs("latch_noise=%f", latch_noise)) latch_noise = 0.0;
        if (!$value$plusargs("latch_seed=%f", seed)) seed = 1;
        latch_seed = $rtoi(seed);
        detector_offset = 0.0;
    endtask

    // TRIM
    // The weights of bits 0 to 4 are 3, 6, 11, 21 and 41 units, and the threshold moves
    // linearly with the units between the end codes.
    function automatic real units(input logic [4:0] code);
        units = 3.0 * code[0] + 6.0 * code[1] + 11.0 * code[2] + 21.0 * code[3] + 41.0 * code[4];
    endfunction

    function automatic real threshold(input logic [4:0] code);
        threshold = threshold_low + (threshold_high - threshold_low) * units(code) / 82.0;
    endfunction

    // LX reads -i r_sw2 in phase B, so a higher threshold trips at a lower current.
    function automatic real trip_current(input logic [4:0] code);
        trip_current = detect_current_mid - (threshold(code) - threshold(5'd16) + detector_offset) / r_sw2;
    endfunction

    // inductor current at SW2 off on a code, OUT at VREF and no timeout
    function automatic real expected_off_current(input logic [4:0] code);
        real r, tau, far;
        r = r_sw2 + dcr;
        tau = inductance / r;
        far = vref / r;
        expected_off_current = -far + (trip_current(code) + far) * $exp(-loop_delay / tau);
    endfunction

    // INDUCTOR SEGMENTS
    // In each phase LX is a fixed source behind a resistance, so the current is an exponential
    // toward (source - OUT) / r. OUT is held for the segment, and the charge moves it at the end.
    function automatic real source_voltage(input int which);
        case (which)
            PHASE_A: source_voltage = vin;
            PHASE_B: source_voltage = 0.0;
            default: source_voltage = current > 0.0 ? -diode_drop : vin + diode_drop;
        endcase
    endfunction

    function automatic real resistance(input int which);
        case (which)
            PHASE_A: resistance = r_sw1 + dcr;
            PHASE_B: resistance = r_sw2 + dcr;
            default: resistance = dcr;
        endcase
    endfunction

    // time for the current to fall or rise from now to a level, 0 if already past it, or a
    // large value if never
    function automatic real time_to(input int which, input real level);
        real r, far, ratio;
        r = resistance(which);
        far = (source_voltage(which) - out) / r;
        ratio = (level - far) / (current - far);
        if (ratio <= 0.0) time_to = 1.0;
        else if (ratio >= 1.0) time_to = 0.0;
        else time_to = -inductance / r * $ln(ratio);
    endfunction

    // ADVANCE
    // Moves the state from last_update to now: the inductor over the running segment, OUT by
    // the inductor's charge less the load's, and the energies.
    task advance;
        real now, span, r, far, tau, decay, charge, drain, start_current, lx;
        now = $realtime * 1e-9;
        span = now - last_update;
        if (span <= 0.0) return;
        start_current = current;
        charge = 0.0;
        if (phase != IDLE) begin
            r = resistance(phase);
            far = (source_voltage(phase) - out) / r;
            tau = inductance / r;
            decay = $exp(-span / tau);
            current = far + (start_current - far) * decay;
            charge = far * span + (start_current - far) * tau * (1.0 - decay);
            if (phase == PHASE_A) energy_vin = energy_vin + vin * charge;
            // a reversed residual returns through SW1's diode to VIN
            if (phase == PHASE_C && start_current < 0.0) energy_vin = energy_vin + vin * charge;
        end
        drain = (load_current + (load_resistance > 0.0 ? out / load_resistance : 0.0)) * span;
        energy_load = energy_load + out * drain;
        energy_vin = energy_vin + vin * quiescent_vin * span;
        energy_vlogic = energy_vlogic + vlogic * quiescent_vlogic * span;
        out = out + (charge - drain) / capacitance;
        // the load stops drawing once OUT is at ground
        if (out < 0.0) out = 0.0;
        last_update = now;
    endtask

    // COMPARATOR
    function automatic real comparator_threshold;
        comparator_threshold = vref + comparator_offset - (startup ? startup_offset : 0.0);
    endfunction

    // time until OUT falls through the threshold under the load alone
    function automatic real time_to_threshold;
        real level, far, tau, ratio;
        level = comparator_threshold();
        if (out <= level) time_to_threshold = 1.0;
        else if (load_resistance > 0.0) begin
            tau = load_resistance * capacitance;
            far = -load_current * load_resistance;
            ratio = (level - far) / (out - far);
            time_to_threshold = -tau * $ln(ratio);
        end else if (load_current > 0.0)
            time_to_threshold = (out - level) * capacitance / load_current;
        else time_to_threshold = 1.0;
    endfunction

    // The unbiased comparator holds cmp_low high. Otherwise cmp_low follows OUT against the
    // threshold after the delay of the edge, and a reversal inside the delay cancels it.
    task compare(input real now);
        logic target;
        target = !bias_ok || out < comparator_threshold();
        if (!bias_ok) begin
            cmp_low = 1'b1;
            comparator_at = -1.0;
        end else if (target != cmp_target) begin
            comparator_at = target == cmp_low ? -1.0
                          : now + (target ? comparator_delay_rise : comparator_delay_fall);
            comparator_value = target;
        end
        cmp_target = target;
    endtask

    // SEQUENCER
    task start_pulse(input real now);
        pulses = pulses + 1;
        if (cal_mode) calibration_pulses = calibration_pulses + 1;
        phase = PHASE_A;
        phase_end = now + on_time;
        pulse_done = 1'b0;
        timeout = 1'b0;
        ready = 1'b0;
        ready_at = -1.0;
        done_at = -1.0;
        energy_vin = energy_vin + pulse_energy_vin;
        energy_vlogic = energy_vlogic + pulse_energy_vlogic;
    endtask

    task end_phase(input real now);
        real trip_time, noise;
        case (phase)
            PHASE_A: begin
                phase = PHASE_B;
                phase_b_start = now;
                detect_current = trip_current(trim);
                trip_time = time_to(PHASE_B, detect_current);
                phase_end = now + trip_time + loop_delay;
                if (phase_end - now > timeout_time) phase_end = now + timeout_time;
            end
            PHASE_B: begin
                timeout = now - phase_b_start >= timeout_time * (1.0 - 1e-9);
                switch_off_current = current;
                phase = PHASE_C;
                phase_end = current == 0.0 ? now : now + time_to(PHASE_C, 0.0);
                done_at = now + done_delay;
                if (cal_mode) begin
                    noise = latch_noise > 0.0 ? latch_noise * $dist_normal(latch_seed, 0, 1000) / 1000.0 : 0.0;
                    strobe_value = current < flip_current + noise;
                    strobe_at = now + strobe_delay;
                end
            end
            PHASE_C: begin
                current = 0.0;
                phase = IDLE;
            end
            default: ;
        endcase
    endtask

    // EVENT LOOP
    // A wake-up is scheduled only when none is pending at or before the next event, so stale
    // ones stay few. Each wake-up recomputes everything from the state, so a stale one is harmless.
    integer step, wake;
    real scheduled = -1.0;
    logic cal_pulse_seen;

    function automatic real earliest(input real first, input real second);
        if (first < 0.0) earliest = second;
        else if (second < 0.0) earliest = first;
        else earliest = first < second ? first : second;
    endfunction

    initial begin
        phase = IDLE;
        current = 0.0;
        energy_vin = 0.0; energy_vlogic = 0.0; energy_load = 0.0;
        last_update = 0.0;
        pulses = 0; calibration_pulses = 0; timeouts = 0;
        bias_ok = 1'b0; cmp_low = 1'b1; cmp_target = 1'b1; late = 1'b0;
        timeout = 1'b0; pulse_done = 1'b0; ready = 1'b0;
        ready_at = -1.0; done_at = -1.0; strobe_at = -1.0; comparator_at = -1.0;
        step = 0;
        cal_pulse_seen = 1'b0;
        bias_at = -1.0;
    end


    always begin : kernel
        real now, next, delay;
        @(wake or en or run or cal_mode or startup or cal_pulse);
        now = $realtime * 1e-9;
        advance();

        // bias
        if (en && !en_seen) bias_at = now + bias_delay;
        en_seen = en;
        if (!en) begin
            bias_ok = 1'b0;
            bias_at = -1.0;
        end else if (bias_at >= 0.0 && now >= bias_at - 1e-12) begin
            bias_ok = 1'b1;
            bias_at = -1.0;
        end

        // pending outputs
        if (comparator_at >= 0.0 && now >= comparator_at - 1e-12) begin
            cmp_low = comparator_value;
            comparator_at = -1.0;
        end
        if (strobe_at >= 0.0 && now >= strobe_at - 1e-12) begin
            late = strobe_value;
            strobe_at = -1.0;
        end
        if (done_at >= 0.0 && now >= done_at - 1e-12) begin
            pulse_done = en;
            if (timeout) timeouts = timeouts + 1;
            done_at = -1.0;
        end
        if (ready_at >= 0.0 && now >= ready_at - 1e-12) begin
            ready = !cal_mode;
            ready_at = -1.0;
        end

        // phase ends, several at one instant
        while (phase != IDLE && now >= phase_end - 1e-12) end_phase(phase_end);

        // EN low or run low (the sequencer's enable): both switches open at once
        if (!en || !run) begin
            if (phase == PHASE_A || phase == PHASE_B) begin
                switch_off_current = current;
                phase = PHASE_C;
                phase_end = now + time_to(PHASE_C, 0.0);
            end
            ready = 1'b0;
            ready_at = -1.0;
            done_at = -1.0;
            timeout = 1'b0;
            pulse_done = 1'b0;
            if (!en) strobe_at = -1.0;
        end else if (phase == IDLE && !pulse_done && done_at < 0.0) begin
            // idle since the release
            pulse_done = 1'b1;
        end
        // the wait ramp charges from pulse_done outside calibration
        if (cal_mode) begin
            ready = 1'b0;
            ready_at = -1.0;
        end else if (pulse_done && !ready && ready_at < 0.0)
            ready_at = now + wait_time;

        compare(now);

        // requests
        if (en && run && (phase == IDLE || phase == PHASE_C)) begin
            if (cal_mode && cal_pulse && !cal_pulse_seen) start_pulse(now);
            else if (!cal_mode && cmp_low && ready) start_pulse(now);
        end
        cal_pulse_seen = cal_pulse;

        // next internal event
        next = -1.0;
        if (phase != IDLE) next = earliest(next, phase_end);
        next = earliest(next, bias_at);
        next = earliest(next, comparator_at);
        next = earliest(next, strobe_at);
        next = earliest(next, done_at);
        next = earliest(next, ready_at);
        if (bias_ok && phase == IDLE && cmp_target == 1'b0) next = earliest(next, now + time_to_threshold());
        if (next >= 0.0 && (scheduled <= now + 1e-12 || next < scheduled - 1e-12)) begin
            delay = (next - now) * 1e9;
            if (delay < 1e-3) delay = 1e-3;
            step = step + 1;
            scheduled = now + delay * 1e-9;
            wake <= #(delay) step;
        end
    end

endmodule
