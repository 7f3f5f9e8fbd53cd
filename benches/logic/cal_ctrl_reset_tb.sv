// Reset test of cal_ctrl from power-up, every output bit checked for X and Z.
`timescale 1ns / 1ps

module cal_ctrl_reset_case #(
    parameter int CASE = 0
) (
    output int   unknown_bits,
    output int   checks,
    output logic finished
);

    localparam int HALF_PERIOD = 500;     // ns, 1 MHz clock
    localparam int PULSE_LENGTH = 700;    // ns from cal_pulse to pulse_done
    localparam int TARGET_CODE = 11;      // the polarity latch reads late above this code
    localparam int CLOCK_LIMIT = 300;     // clocks allowed to reach a calibration state

    // CASE TABLE
    localparam int POWER_UP = 0, EN_HIGH_AT_POWER_UP = 1, MID_CALIBRATION = 2, AFTER_DONE = 3;
    localparam int RUNNING = 0, STOPPED_HIGH = 1, STOPPED_LOW = 2;

    int situation, clock_mode;
    logic input_level;                    // inputs while en is low
    string name, situation_name, clock_name;

    task automatic choose_case();
        case (CASE)
            0:  begin situation = POWER_UP;            clock_mode = RUNNING;      input_level = 1'b0; end
            1:  begin situation = POWER_UP;            clock_mode = RUNNING;      input_level = 1'b1; end
            2:  begin situation = POWER_UP;            clock_mode = RUNNING;      input_level = 1'bx; end
            3:  begin situation = POWER_UP;            clock_mode = STOPPED_HIGH; input_level = 1'b0; end
            4:  begin situation = POWER_UP;            clock_mode = STOPPED_HIGH; input_level = 1'b1; end
            5:  begin situation = POWER_UP;            clock_mode = STOPPED_LOW;  input_level = 1'b0; end
            6:  begin situation = POWER_UP;            clock_mode = STOPPED_LOW;  input_level = 1'b1; end
            7:  begin situation = EN_HIGH_AT_POWER_UP; clock_mode = RUNNING;      input_level = 1'b0; end
            8:  begin situation = EN_HIGH_AT_POWER_UP; clock_mode = STOPPED_LOW;  input_level = 1'b1; end
            9:  begin situation = MID_CALIBRATION;     clock_mode = RUNNING;      input_level = 1'b0; end
            10: begin situation = MID_CALIBRATION;     clock_mode = RUNNING;      input_level = 1'b1; end
            11: begin situation = MID_CALIBRATION;     clock_mode = STOPPED_HIGH; input_level = 1'b1; end
            12: begin situation = MID_CALIBRATION;     clock_mode = STOPPED_LOW;  input_level = 1'b0; end
            13: begin situation = AFTER_DONE;          clock_mode = STOPPED_LOW;  input_level = 1'b1; end
            14: begin situation = AFTER_DONE;          clock_mode = RUNNING;      input_level = 1'b0; end
            default: begin
                $display("ERROR cal_ctrl_reset_tb: no case %0d", CASE);
                $fatal(1);
            end
        endcase
        case (situation)
            POWER_UP:            situation_name = "en low from power-up";
            EN_HIGH_AT_POWER_UP: situation_name = "en high at power-up, then low";
            MID_CALIBRATION:     situation_name = "en dropped mid calibration";
            default:             situation_name = "en dropped after cal_done";
        endcase
        case (clock_mode)
            RUNNING:      clock_name = "running";
            STOPPED_HIGH: clock_name = "stopped high";
            default:      clock_name = "stopped low";
        endcase
        name = $sformatf("case %0d (%s, clock %s, inputs %b during reset)", CASE,
                         situation_name, clock_name, input_level);
    endtask

    // DEVICE UNDER TEST
    logic clk, en, bias_ok, cmp_low, late, timeout, pulse_done;
    logic run, startup, cal_mode, cal_pulse, cal_done;
    logic [4:0] trim;

    cal_ctrl dut (
        .clk(clk), .en(en), .bias_ok(bias_ok), .cmp_low(cmp_low), .late(late),
        .timeout(timeout), .pulse_done(pulse_done), .run(run), .startup(startup),
        .cal_mode(cal_mode), .cal_pulse(cal_pulse), .cal_done(cal_done), .trim(trim)
    );

    // CLOCK
    // Edges fall on multiples of HALF_PERIOD. Stimulus moves at 100 ns and checks at 250 ns
    // past a multiple, so neither races an edge.
    logic clock_on = 1'b0;

    always #HALF_PERIOD if (clock_on) clk <= ~clk;

    task automatic align(input int offset);
        #((offset - $time % HALF_PERIOD + HALF_PERIOD) % HALF_PERIOD);
    endtask

    // CONVERTER AND SEQUENCER
    // OUT crosses the start-up threshold three clocks after run, stays below VREF through
    // calibration, and each pulse ends with the polarity latch's reading of the code it ran on.
    logic plant_on = 1'b0;
    int soft_start_clocks = 0;
    int pulses = 0;
    logic [4:0] pulse_code;

    always @(negedge clk) if (plant_on) begin
        bias_ok <= en;
        if (!run) begin
            cmp_low <= 1'b1;
            soft_start_clocks = 0;
        end else if (startup) begin
            cmp_low <= soft_start_clocks < 3;
            soft_start_clocks++;
        end else begin
            cmp_low <= 1'b1;
        end
    end

    always @(posedge cal_pulse) if (plant_on) begin
        pulse_code = trim;
        pulses++;
        pulse_done <= 1'b0;
        #PULSE_LENGTH;
        if (plant_on) begin
            late <= pulse_code > TARGET_CODE;
            pulse_done <= 1'b1;
        end
    end

    // CHECKS
    task automatic judge(input string port, input logic [4:0] value, input int width,
                         input string where);
        int count = 0;
        for (int bit_number = 0; bit_number < width; bit_number++)
            if ($isunknown(value[bit_number])) count++;
        if (count > 0) begin
            if (width == 1) $display("FAIL %s: %s = %b at %0d ns, %s", name, port, value[0], $time, where);
            else            $display("FAIL %s: %s = %b at %0d ns, %s", name, port, value, $time, where);
        end
        unknown_bits += count;
    endtask

    task automatic check(input string where);
        checks++;
        judge("run", run, 1, where);
        judge("startup", startup, 1, where);
        judge("cal_mode", cal_mode, 1, where);
        judge("cal_pulse", cal_pulse, 1, where);
        judge("cal_done", cal_done, 1, where);
        judge("trim", trim, 5, where);
    endtask

    task automatic check_phases(input int count, input string where);
        align(250);
        repeat (count) begin
            check(where);
            #HALF_PERIOD;
        end
    endtask

    // STIMULUS
    task automatic hold_inputs();
        plant_on = 1'b0;
        bias_ok    <= input_level;
        cmp_low    <= input_level;
        late       <= input_level;
        timeout    <= input_level;
        pulse_done <= input_level;
    endtask

    task automatic stop_clock();
        if (clock_mode == RUNNING) return;
        if (clock_mode == STOPPED_HIGH) @(posedge clk);
        else                            @(negedge clk);
        align(100);
        clock_on = 1'b0;
        #(2 * HALF_PERIOD);
    endtask

    task automatic release_reset();
        align(100);
        bias_ok    <= 1'b0;
        cmp_low    <= 1'b1;
        late       <= 1'b0;
        timeout    <= 1'b0;
        pulse_done <= 1'b1;
        plant_on = 1'b1;
        en <= 1'b1;
        if (!clock_on) begin
            check_phases(4, "en high, clock stopped");
            align(100);
            clock_on = 1'b1;
        end
        check_phases(32, "first clocks after en rises");
    endtask

    task automatic run_until_pulses(input int count);
        for (int clock = 0; clock < CLOCK_LIMIT; clock++) begin
            @(posedge cal_pulse or negedge clk);
            if (pulses >= count && cal_pulse === 1'b1 && cal_mode === 1'b1) return;
        end
        $display("ERROR cal_ctrl_reset_tb: %s never reached pulse %0d of calibration", name, count);
        $fatal(1);
    endtask

    task automatic run_until_done();
        for (int clock = 0; clock < CLOCK_LIMIT; clock++) begin
            @(negedge clk);
            if (cal_done === 1'b1) return;
        end
        $display("ERROR cal_ctrl_reset_tb: %s never reached cal_done", name);
        $fatal(1);
    endtask

    task automatic drop_en();
        hold_inputs();
        en <= 1'b0;
        check_phases(16, "en low");
    endtask

    initial begin
        choose_case();
        unknown_bits = 0;
        checks = 0;
        finished = 1'b0;

        // power-up: every driver takes over from X at time 0
        clk <= clock_mode == STOPPED_HIGH;
        clock_on = clock_mode == RUNNING || situation == MID_CALIBRATION || situation == AFTER_DONE;
        en <= situation == EN_HIGH_AT_POWER_UP;
        hold_inputs();

        case (situation)
            POWER_UP: begin
                check_phases(16, "en low from power-up");
            end

            EN_HIGH_AT_POWER_UP: begin
                #(10 * HALF_PERIOD);
                align(100);
                drop_en();
            end

            MID_CALIBRATION: begin
                release_reset();
                run_until_pulses(6);
                stop_clock();
                align(100);
                drop_en();
            end

            AFTER_DONE: begin
                release_reset();
                run_until_done();
                if (trim !== TARGET_CODE[4:0])
                    $display("NOTE %s: calibration ended on code %0d, expected %0d", name, trim, TARGET_CODE);
                stop_clock();
                align(100);
                drop_en();
            end
        endcase

        release_reset();
        finished = 1'b1;
    end

endmodule


module cal_ctrl_reset_tb;

    localparam int CASES = 15;
    localparam int MIN_CHECKS = 40;          // each case
    localparam int TIME_LIMIT = 2_000_000;   // ns

    wire [32*CASES-1:0] unknown_bits, checks;
    wire [CASES-1:0] finished;

    for (genvar index = 0; index < CASES; index++) begin : cases
        cal_ctrl_reset_case #(.CASE(index)) reset_case (
            .unknown_bits(unknown_bits[32*index +: 32]),
            .checks(checks[32*index +: 32]),
            .finished(finished[index])
        );
    end

    initial begin
        int total, short_cases;

        total = 0;
        short_cases = 0;
        wait (&finished === 1'b1);
        for (int index = 0; index < CASES; index++) begin
            $display("case %0d: %0d checks, %0d unknown output bits", index,
                     checks[32*index +: 32], unknown_bits[32*index +: 32]);
            total += unknown_bits[32*index +: 32];
            if (checks[32*index +: 32] < MIN_CHECKS) short_cases++;
        end
        if (short_cases > 0) begin
            $display("ERROR cal_ctrl_reset_tb: %0d cases made fewer than %0d checks", short_cases, MIN_CHECKS);
            $fatal(1);
        end

        $display("unknown_outputs = %0d", total);
        $display("bench complete");
        $finish;
    end

    initial begin
        #TIME_LIMIT;
        $display("ERROR cal_ctrl_reset_tb: cases unfinished at %0d ns: %b", TIME_LIMIT, finished);
        $fatal(1);
    end

endmodule
