// Runs the converter model from enable and writes its record for the spectrum and efficiency.
`timescale 1ns / 1ps

module model_tb;

    logic clk = 1'b0, en = 1'b0;
    logic cal_done;
    logic [4:0] trim;

    taubuck_model dut (.clk(clk), .en(en), .cal_done(cal_done), .trim(trim));

    real enable_time = 1.0e3;          // ns, the supplies are up before EN
    real stop_time, record_start, sample_step;   // ns
    real done_time, regulation_time;   // ns from EN, -1 until seen
    real izcd_low, izcd_high;
    integer after_done, record, trace;
    string record_name, trace_name;
    logic clock_running = 1'b1;

    // CLOCK
    // The SoC stops CLK at the end of the period in which cal_done rises.
    always begin
        #500 clk = clock_running;
        #500 clk = 1'b0;
        if (cal_done) clock_running = 1'b0;
    end

    // RECORD
    task sample;
        dut.advance();
        if ($realtime >= record_start)
            $fdisplay(record, "%.12e %.12e %.12e %.12e %.12e", $realtime * 1e-9, dut.out,
                      dut.energy_vin, dut.energy_vlogic, dut.energy_load);
        if (regulation_time < 0.0 && cal_done && dut.out >= dut.vref - 0.020)
            regulation_time = $realtime - enable_time;
    endtask

    // DETECTOR CURRENT AFTER CALIBRATION
    always @(posedge dut.pulse_done) begin
        if (cal_done && !dut.timeout && after_done < 1000) begin
            after_done = after_done + 1;
            if (dut.switch_off_current < izcd_low) izcd_low = dut.switch_off_current;
            if (dut.switch_off_current > izcd_high) izcd_high = dut.switch_off_current;
        end
    end

    always @(posedge cal_done) done_time = $realtime - enable_time;

    // CALIBRATION TRACE
    // One line a calibration pulse: the code it ran on, the latch's reading and OUT.
    always @(posedge dut.pulse_done) begin
        #(dut.strobe_delay * 1e9 + 1.0);
        if (trace != 0 && dut.cal_mode)
            $fdisplay(trace, "%.9e %0d %0d %.9e %.9e", $realtime * 1e-9, trim, dut.late,
                      dut.switch_off_current, dut.out);
    end

    initial begin
        real value;
        dut.load_parameters();
        if (!$value$plusargs("stop_us=%f", value)) $fatal(1, "model_tb: no +stop_us");
        stop_time = value * 1e3;
        if (!$value$plusargs("record_start_us=%f", value)) $fatal(1, "model_tb: no +record_start_us");
        record_start = value * 1e3;
        if (!$value$plusargs("sample_ns=%f", sample_step)) $fatal(1, "model_tb: no +sample_ns");
        if (!$value$plusargs("record=%s", record_name)) $fatal(1, "model_tb: no +record");
        record = $fopen(record_name, "w");
        trace = $value$plusargs("trace=%s", trace_name) ? $fopen(trace_name, "w") : 0;
        if (record == 0) $fatal(1, "model_tb: cannot write %s", record_name);
        $fdisplay(record, "# time_s out_v e_vin_j e_vlogic_j e_load_j");

        done_time = -1.0;
        regulation_time = -1.0;
        izcd_low = 1.0;
        izcd_high = -1.0;
        after_done = 0;

        #(enable_time) en = 1'b1;
        while ($realtime < stop_time) begin
            #(sample_step) sample();
        end
        $fclose(record);
        if (trace != 0) $fclose(trace);

        $display("pulses = %0d", dut.pulses);
        $display("calibration_pulses = %0d", dut.calibration_pulses);
        $display("timeouts = %0d", dut.timeouts);
        $display("model_steps = %0d", dut.step);
        $display("trim_code = %0d", trim);
        if (done_time >= 0.0) $display("calibrated_us = %.4f", done_time * 1e-3);
        if (regulation_time >= 0.0) $display("startup_us = %.4f", regulation_time * 1e-3);
        if (after_done > 0) begin
            $display("izcd_ua = %.4f", izcd_low * 1e6);
            $display("izcd_ua = %.4f", izcd_high * 1e6);
        end
        $display("model complete");
        $finish;
    end

endmodule
