// Self-checking bench of cal_ctrl's calibration around the real-number model of the converter.
`timescale 1ns / 1ps

module cal_ctrl_model_tb;

    localparam int HALF_PERIOD = 500;         // ns, 1 MHz clock
    localparam int PERIOD = 2 * HALF_PERIOD;
    localparam real OUT_START = 0.55;         // V, precharged below VREF
    localparam real CALIBRATION_LIMIT = 50e3; // ns from EN to cal_done
    localparam int WATCHDOG_CLOCKS = 64;
    localparam int CLOCK_LIMIT = 400;         // clocks any wait for cal_done may take
    localparam logic [4:0] MID_CODE = 5'd16;

    logic clk = 1'b0, en = 1'b0;
    logic cal_done;
    logic [4:0] trim;

    taubuck_model dut (.clk(clk), .en(en), .cal_done(cal_done), .trim(trim));

    // CLOCK
    // Edges fall on multiples of HALF_PERIOD, rising at odd ones. The SoC stops CLK at the end
    // of the period in which cal_done rises, and clearing clock_running freezes CLK at its level.
    logic clock_running = 1'b0;
    logic stop_at_done = 1'b1;

    always begin
        #HALF_PERIOD if (clock_running) clk = 1'b1;
        #HALF_PERIOD if (clock_running) clk = 1'b0;
        if (cal_done && stop_at_done) clock_running = 1'b0;
    end

    // offset in ns after the next rising edge slot
    task automatic align(input int offset);
        #((HALF_PERIOD + offset - $time % PERIOD + 2 * PERIOD) % PERIOD);
    endtask

    // RESULTS
    int failures = 0, known_misses = 0, checks = 0;
    string case_name;
    string known_check[$], known_reason[$];
    int known_seen[$];

    task automatic known_miss(input string check_name, input string reason);
        known_check.push_back(check_name);
        known_reason.push_back(reason);
        known_seen.push_back(0);
    endtask

    task automatic check(input bit pass, input string what, input string detail);
        string key;
        key = {case_name, ": ", what};
        checks++;
        if (pass) return;
        foreach (known_check[index])
            if (known_check[index] == key) begin
                known_misses++;
                known_seen[index]++;
                $display("KNOWN MISS %s (%s): %s", key, detail, known_reason[index]);
                return;
            end
        failures++;
        $display("FAIL %s (%s)", key, detail);
    endtask

    // TYPICAL PARAMETERS
    task automatic typical_parameters;
        // the model's parameters at tt, 3.3 V and 150 uA from the model bench's block benches
        dut.on_time = 7.2609e-08; dut.r_sw1 = 11.8767419; dut.r_sw2 = 6.92642197;
        dut.detect_current_mid = 0.0003046714; dut.loop_delay = 8.976e-09;
        dut.done_delay = 5.237e-09; dut.strobe_delay = 3.604e-09; dut.wait_time = 2.34285e-07;
        dut.pulse_energy_vin = 1.0218607e-10; dut.pulse_energy_vlogic = 1.95524777e-12;
        dut.threshold_low = -0.012675; dut.threshold_mid = -0.002925; dut.threshold_high = 0.006375;
        dut.comparator_offset = 0.0039175; dut.startup_offset = 0.0958448;
        dut.comparator_delay_rise = 1.56651e-06; dut.comparator_delay_fall = 1.56649e-06;
        dut.bias_delay = 7.6356e-08; dut.quiescent_vin = 3.44617e-07; dut.quiescent_vlogic = 1.03803e-07;
        dut.vin = 3.3; dut.vlogic = 1.2; dut.vref = 0.6; dut.inductance = 0.0001; dut.dcr = 4;
        dut.capacitance = 1e-07; dut.load_current = 0.00015; dut.load_resistance = 0;
        dut.timeout_time = 3e-06; dut.diode_drop = 0.7; dut.flip_current = 0;
    endtask

    // EXPECTED CODE
    // The latch reads late below the flip current, and the search should end on the highest
    // code that is not late.
    function automatic int expected_code;
        for (int code = 31; code >= 0; code--)
            if (dut.expected_off_current(code[4:0]) >= dut.flip_current) return code;
        return 0;
    endfunction

    // The off current falls linearly with the detector offset, by the same amount on every code.
    task automatic offset_for(input int code, input real current, output real offset);
        real at_zero, at_one;
        dut.detector_offset = 0.0;
        at_zero = dut.expected_off_current(code[4:0]);
        dut.detector_offset = 1e-3;
        at_one = dut.expected_off_current(code[4:0]);
        offset = (current - at_zero) / (at_one - at_zero) * 1e-3;
        dut.detector_offset = offset;
    endtask

    // REFERENCE SEARCH
    // Every calibration pulse that ends without the timeout is one vote on the code it ran on,
    // and the third agreeing vote decides the bit.
    logic watching = 1'b0;
    logic [4:0] reference_code;
    int reference_bit, late_count, early_count, votes, bits_decided, split_bits;
    int code_mismatches, pulses_after_search, pulses_without_bias, requests_over_running;
    logic calibration_pulse_running, request_pending;
    string first_mismatch;

    task automatic reset_reference;
        reference_code = MID_CODE;
        reference_bit = 4;
        late_count = 0;
        early_count = 0;
        votes = 0;
        bits_decided = 0;
        split_bits = 0;
        calibration_pulse_running = 1'b0;
        request_pending = 1'b0;
    endtask

    task automatic vote(input logic is_late);
        votes++;
        if (is_late) late_count++;
        else         early_count++;
        if (late_count < 3 && early_count < 3) return;
        if (late_count > 0 && early_count > 0) split_bits++;
        if (late_count == 3) reference_code[reference_bit] = 1'b0;
        if (reference_bit > 0) reference_code[reference_bit - 1] = 1'b1;
        reference_bit--;
        bits_decided++;
        late_count = 0;
        early_count = 0;
    endtask

    // PULSE MONITORS
    always @(dut.pulses) if (watching && dut.pulses > 0) begin
        if (!dut.bias_ok) pulses_without_bias++;
        if (dut.cal_mode) begin
            calibration_pulse_running = 1'b1;
            if (bits_decided == 5) pulses_after_search++;
            else if (trim !== reference_code) begin
                if (code_mismatches == 0)
                    first_mismatch = $sformatf("pulse %0d on code %0d, majority gives %0d",
                                               dut.calibration_pulses, trim, reference_code);
                code_mismatches++;
            end
        end
    end

    always @(posedge dut.logic_core.pulse_done) begin
        if (watching && calibration_pulse_running && bits_decided < 5 && !dut.timeout) vote(dut.late);
        calibration_pulse_running = 1'b0;
        request_pending = 1'b0;
    end

    always @(posedge dut.cal_pulse) if (watching) begin
        if (request_pending) requests_over_running++;
        request_pending = 1'b1;
    end

    // watchdog clocks, OUT below VREF through the logic's two-flop synchroniser
    logic [1:0] cmp_delayed = 2'b11;
    int counted_clocks;

    always @(posedge clk) begin
        if (dut.cal_mode && cmp_delayed[1]) counted_clocks++;
        cmp_delayed <= {cmp_delayed[0], dut.cmp_low};
    end

    always @(negedge en) begin
        reset_reference();
        cmp_delayed = 2'b11;
        counted_clocks = 0;
    end

    real enable_time, done_time;
    always @(posedge cal_done) done_time = $realtime;

    // CASE STEPS
    int expected;

    // EN low with the clock running, the model back at OUT_START, then EN high
    task automatic begin_case(input string name, input real offset, input real noise, input int seed);
        case_name = name;
        watching = 1'b0;
        en = 1'b0;
        stop_at_done = 1'b1;
        clock_running = 1'b1;
        #(4 * PERIOD);

        dut.phase = 0;
        dut.current = 0.0;
        dut.out = OUT_START;
        dut.last_update = $realtime * 1e-9;
        dut.strobe_at = -1.0; dut.done_at = -1.0; dut.ready_at = -1.0; dut.comparator_at = -1.0;
        dut.pulse_done = 1'b0; dut.late = 1'b0; dut.timeout = 1'b0; dut.ready = 1'b0;
        dut.cmp_low = 1'b1; dut.cmp_target = 1'b1;
        dut.pulses = 0; dut.calibration_pulses = 0; dut.timeouts = 0;
        typical_parameters();
        dut.detector_offset = offset;
        dut.latch_noise = noise;
        dut.latch_seed = seed;
        expected = expected_code();

        reset_reference();
        first_mismatch = "none";
        code_mismatches = 0;
        pulses_after_search = 0;
        pulses_without_bias = 0;
        requests_over_running = 0;
        done_time = -1.0;
        watching = 1'b1;
        align(100);
        en = 1'b1;
        enable_time = $realtime;
    endtask

    task automatic wait_for_done(input int clocks);
        for (int clock = 0; clock < clocks && !cal_done; clock++) #PERIOD;
    endtask

    task automatic wait_for_pulses(input int count);
        for (int clock = 0; clock < CLOCK_LIMIT && dut.calibration_pulses < count; clock++)
            @(dut.calibration_pulses or posedge cal_done);
        check(dut.calibration_pulses >= count, "search reaches its pulse",
              $sformatf("%0d of %0d calibration pulses", dut.calibration_pulses, count));
    endtask

    // The search ended on the logic's own majority, within a step of the expected code.
    task automatic judge_search(input real start_time);
        real time_taken;
        time_taken = done_time - start_time;
        check(cal_done === 1'b1, "cal_done rises", $sformatf("cal_done = %b", cal_done));
        check(int'(trim) >= expected - 1 && int'(trim) <= expected + 1, "code within one step",
              $sformatf("code %0d, expected %0d", trim, expected));
        check(done_time >= 0.0 && time_taken < CALIBRATION_LIMIT, "calibrated within 50 us",
              $sformatf("%.1f us", time_taken * 1e-3));
        check(bits_decided == 5 && trim === reference_code, "code follows the majority of votes",
              $sformatf("%0d bits decided, code %0d, majority gives %0d", bits_decided, trim, reference_code));
        check(code_mismatches == 0, "every pulse on the code of the votes so far",
              $sformatf("%0d, first %s", code_mismatches, first_mismatch));
        check(pulses_after_search == 0, "no calibration pulse after the fifth bit",
              $sformatf("%0d", pulses_after_search));
        check(counted_clocks < WATCHDOG_CLOCKS, "search ends inside the watchdog",
              $sformatf("%0d clocks counted", counted_clocks));
        common_checks();
    endtask

    task automatic common_checks;
        check(pulses_without_bias == 0, "no pulse without bias_ok", $sformatf("%0d", pulses_without_bias));
        check(requests_over_running == 0, "no request over an unfinished pulse",
              $sformatf("%0d", requests_over_running));
    endtask

    task automatic end_case;
        $display("%s: code %0d, expected %0d, cal_done %.1f us from EN, %0d calibration pulses, %0d votes, %0d timeouts",
                 case_name, trim, expected, (done_time - enable_time) * 1e-3, dut.calibration_pulses, votes,
                 dut.timeouts);
        watching = 1'b0;
        en = 1'b0;
        clock_running = 1'b1;
        #(2 * PERIOD);
    endtask

    // CASES
    task automatic codes_across_trim;
        int codes[] = '{0, 2, 5, 7, 8, 10, 13, 16, 18, 21, 23, 26, 29, 30};
        real offset, gap, margin[] = '{300e-6, 1e-3};
        logic [4:0] code;
        foreach (codes[index]) begin
            // flip point midway between the code and the next
            typical_parameters();
            code = codes[index];
            gap = dut.expected_off_current(code) - dut.expected_off_current(code + 5'd1);
            offset_for(codes[index], gap / 2.0, offset);
            run_code_case($sformatf("codes, flip between %0d and %0d", codes[index], codes[index] + 1), offset);
        end
        foreach (margin[index]) begin
            typical_parameters();
            offset_for(0, -margin[index], offset);
            run_code_case($sformatf("codes, all late by %0.0f uA", margin[index] * 1e6), offset);
            typical_parameters();
            offset_for(31, margin[index], offset);
            run_code_case($sformatf("codes, none late by %0.0f uA", margin[index] * 1e6), offset);
        end
    endtask

    task automatic run_code_case(input string name, input real offset);
        begin_case(name, offset, 0.0, 1);
        wait_for_done(CLOCK_LIMIT);
        judge_search(enable_time);
        check(split_bits == 0, "votes agree without latch noise", $sformatf("%0d split bits", split_bits));
        end_case();
    endtask

    // The flip point sits 0.1 uA under the code's current, so rounding leaves the code not late.
    task automatic split_votes;
        int codes[] = '{20, 9, 3, 27, 24};
        int seeds[] = '{11, 23, 37, 41, 59};
        real offset;
        foreach (codes[index]) begin
            typical_parameters();
            offset_for(codes[index], 0.1e-6, offset);
            begin_case($sformatf("split votes, flip at code %0d, seed %0d", codes[index], seeds[index]),
                       offset, 10e-6, seeds[index]);
            wait_for_done(CLOCK_LIMIT);
            judge_search(enable_time);
            check(split_bits > 0, "votes split", $sformatf("%0d split bits", split_bits));
            end_case();
        end
    endtask

    // pulse_done held low at the logic's input, the model's own pulse_done untouched
    task automatic missing_pulse_done;
        logic [1:0] late_votes, early_votes;
        logic [4:0] code;
        int held_votes;
        bit votes_moved;

        begin_case("pulse_done missing for good", 0.0, 0.0, 1);
        wait_for_pulses(4);
        #50 force dut.logic_core.pulse_done = 1'b0;
        late_votes = dut.logic_core.late_votes;
        early_votes = dut.logic_core.early_votes;
        code = trim;
        held_votes = votes;
        votes_moved = 1'b0;
        for (int clock = 0; clock < CLOCK_LIMIT && !cal_done; clock++) begin
            @(negedge clk);
            if (!cal_done && (dut.logic_core.late_votes !== late_votes
                              || dut.logic_core.early_votes !== early_votes || trim !== code))
                votes_moved = 1'b1;
        end
        check(!votes_moved && votes == held_votes, "no vote without pulse_done",
              $sformatf("votes moved %b", votes_moved));
        check(cal_done === 1'b1, "cal_done rises", $sformatf("cal_done = %b", cal_done));
        check(trim === MID_CODE, "watchdog ends on code 16", $sformatf("code %0d", trim));
        check(counted_clocks == WATCHDOG_CLOCKS, "watchdog after 64 clocks below VREF",
              $sformatf("%0d clocks counted", counted_clocks));
        release dut.logic_core.pulse_done;
        common_checks();
        end_case();

        begin_case("pulse_done missing for 12 clocks", 0.0, 0.0, 1);
        wait_for_pulses(4);
        #50 force dut.logic_core.pulse_done = 1'b0;
        late_votes = dut.logic_core.late_votes;
        early_votes = dut.logic_core.early_votes;
        code = trim;
        votes_moved = 1'b0;
        repeat (12) begin
            @(negedge clk);
            if (dut.logic_core.late_votes !== late_votes || dut.logic_core.early_votes !== early_votes
                || trim !== code)
                votes_moved = 1'b1;
        end
        check(!votes_moved, "no vote without pulse_done", $sformatf("votes moved %b", votes_moved));
        #100 release dut.logic_core.pulse_done;
        wait_for_done(CLOCK_LIMIT);
        judge_search(enable_time);
        end_case();
    endtask

    function automatic string level_name(input logic level);
        if (level) return "high";
        return "low";
    endfunction

    // CLK frozen after a pulse has fired, the pulse ending while it is stopped
    task automatic stopped_clock;
        int pulses_held;
        int lengths[] = '{8, 8, 30};
        logic levels[] = '{1'b0, 1'b1, 1'b0};
        foreach (lengths[index]) begin
            begin_case($sformatf("clock stopped %s for %0d us", level_name(levels[index]), lengths[index]),
                       0.0, 0.0, 1);
            wait_for_pulses(6);
            if (levels[index]) align(200);
            else               align(700);
            clock_running = 1'b0;
            #PERIOD pulses_held = dut.pulses;
            #((lengths[index] - 1) * PERIOD);
            check(dut.pulses == pulses_held, "no pulse while the clock is stopped",
                  $sformatf("%0d pulses", dut.pulses - pulses_held));
            clock_running = 1'b1;
            wait_for_done(CLOCK_LIMIT);
            // the stop adds to the time from EN
            judge_search(enable_time + lengths[index] * PERIOD);
            end_case();
        end
    endtask

    task automatic check_stopped(input string when);
        check(dut.run === 1'b0 && dut.cal_mode === 1'b0 && cal_done === 1'b0,
              {"run, cal_mode and cal_done low at once ", when},
              $sformatf("run %b, cal_mode %b, cal_done %b", dut.run, dut.cal_mode, cal_done));
        check(dut.phase != 1 && dut.phase != 2, {"switches open at once ", when},
              $sformatf("phase %0d", dut.phase));
    endtask

    task automatic en_dropped;
        int pulses_held;
        begin_case("EN dropped mid-search", 0.0, 0.0, 1);
        wait_for_pulses(7);
        #150 en = 1'b0;
        #1 check_stopped("after EN falls");
        pulses_held = dut.pulses;
        repeat (10) begin
            @(negedge clk);
            check(dut.run === 1'b0 && trim === MID_CODE, "run low and code 16 while EN is low",
                  $sformatf("run %b, code %0d", dut.run, trim));
        end
        check(dut.pulses == pulses_held, "no pulse while EN is low",
              $sformatf("%0d pulses", dut.pulses - pulses_held));
        align(100);
        en = 1'b1;
        enable_time = $realtime;
        wait_for_done(CLOCK_LIMIT);
        judge_search(enable_time);
        end_case();
    endtask

    // The reset synchroniser needs clock edges, so with EN high and no clock the logic stays
    // in reset: run low, startup high and no pulse, until the clock runs again.
    task automatic en_dropped_clock_stopped;
        int pulses_held;
        logic levels[] = '{1'b0, 1'b1};
        real restart_time;
        foreach (levels[index]) begin
            begin_case($sformatf("EN dropped with the clock stopped %s", level_name(levels[index])),
                       0.0, 0.0, 1);
            wait_for_pulses(5);
            if (levels[index]) align(200);
            else               align(700);
            clock_running = 1'b0;
            #(2 * PERIOD + 130) en = 1'b0;
            #1 check_stopped("after EN falls");
            pulses_held = dut.pulses;
            #(5 * PERIOD) en = 1'b1;
            enable_time = $realtime;
            #(10 * PERIOD);
            check(dut.run === 1'b0 && dut.startup === 1'b1 && cal_done === 1'b0 && trim === MID_CODE,
                  "logic held in reset while EN is high without a clock",
                  $sformatf("run %b, startup %b, cal_done %b, code %0d", dut.run, dut.startup, cal_done, trim));
            check(dut.pulses == pulses_held, "no pulse while the clock is stopped",
                  $sformatf("%0d pulses", dut.pulses - pulses_held));
            check(dut.bias_ok === 1'b1, "bias back with EN high", $sformatf("bias_ok %b", dut.bias_ok));
            align(0);
            clock_running = 1'b1;
            restart_time = $realtime;
            wait_for_done(CLOCK_LIMIT);
            judge_search(restart_time);
            end_case();
        end
    endtask

    // EN low for less than the bias start, once between clock edges and once across a rising edge
    real bias_return, first_pulse;
    task automatic short_en_pulse;
        int starts[] = '{200, -20};
        foreach (starts[index]) begin
            if (index == 0) begin_case("EN low for 40 ns between clock edges", 0.0, 0.0, 1);
            else            begin_case("EN low for 40 ns across a rising edge", 0.0, 0.0, 1);
            wait_for_pulses(6);
            align(starts[index]);
            en = 1'b0;
            #1 check_stopped("after EN falls");
            #39 en = 1'b1;
            enable_time = $realtime;
            bias_return = -1.0;
            first_pulse = -1.0;
            fork
                begin
                    @(posedge dut.bias_ok) bias_return = $realtime;
                end
                begin
                    @(dut.pulses) first_pulse = $realtime;
                end
            join
            check(bias_return >= 0.0 && first_pulse > bias_return, "first pulse after bias_ok returns",
                  $sformatf("bias_ok at %.0f ns, pulse at %.0f ns after EN", bias_return - enable_time,
                            first_pulse - enable_time));
            wait_for_done(CLOCK_LIMIT);
            judge_search(enable_time);
            end_case();
        end
    endtask

    // A loop delay beyond the timeout ends phase B on the timeout.
    task automatic timeout_pulses;
        logic [4:0] code;
        begin_case("one pulse on the timeout", 0.0, 0.0, 1);
        wait_for_pulses(5);
        @(dut.calibration_pulses);
        dut.loop_delay = 5e-6;
        code = trim;
        @(posedge dut.pulse_done);
        check(dut.timeout === 1'b1, "pulse ends on the timeout", $sformatf("timeout %b", dut.timeout));
        typical_parameters();
        wait_for_done(CLOCK_LIMIT);
        judge_search(enable_time);
        end_case();

        begin_case("every pulse on the timeout", 0.0, 0.0, 1);
        dut.loop_delay = 5e-6;
        wait_for_done(CLOCK_LIMIT);
        check(votes == 0, "a timeout casts no vote", $sformatf("%0d votes", votes));
        check(cal_done === 1'b1, "cal_done rises", $sformatf("cal_done = %b", cal_done));
        check(trim === MID_CODE, "watchdog ends on code 16", $sformatf("code %0d", trim));
        check(counted_clocks == WATCHDOG_CLOCKS, "watchdog after 64 clocks below VREF",
              $sformatf("%0d clocks counted", counted_clocks));
        check(dut.timeouts > 0, "pulses end on the timeout", $sformatf("%0d timeouts", dut.timeouts));
        common_checks();
        end_case();
    endtask

    // CLK left running after cal_done: the gated logic must hold its code
    task automatic clock_after_done;
        logic [4:0] code;
        begin_case("clock left running after cal_done", 0.0, 0.0, 1);
        stop_at_done = 1'b0;
        wait_for_done(CLOCK_LIMIT);
        judge_search(enable_time);
        code = trim;
        repeat (50) begin
            @(negedge clk);
            check(cal_done === 1'b1 && trim === code && dut.cal_pulse === 1'b0, "code and cal_done hold",
                  $sformatf("cal_done %b, code %0d after %0d", cal_done, trim, code));
        end
        end_case();
    endtask

    // MAIN
    initial begin
        // KNOWN MISSES
        // none at present; a case that fails is listed here with known_miss(check, reason)

        codes_across_trim();
        split_votes();
        missing_pulse_done();
        stopped_clock();
        en_dropped();
        en_dropped_clock_stopped();
        short_en_pulse();
        timeout_pulses();
        clock_after_done();

        foreach (known_check[index])
            if (known_seen[index] == 0) $display("known miss not seen: %s", known_check[index]);
        $display("failures = %0d", failures);
        $display("known_misses = %0d", known_misses);
        $display("checks = %0d", checks);
        $display("bench complete");
        $finish;
    end

endmodule
