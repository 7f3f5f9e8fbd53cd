// One input and one output vector around cal_ctrl, for the d_cosim a-device.
`timescale 1ns / 1ps

module cal_ctrl_cosim (
    input  logic [6:0] din,   // en bias_ok cmp_low late timeout pulse_done clk
    output logic [9:0] dout   // run cal_done startup cal_mode cal_pulse trim[4:0]
);
    logic [4:0] trim;
    logic run, startup, cal_mode, cal_pulse, cal_done;

    cal_ctrl logic_core (
        .clk(din[0]), .en(din[6]), .bias_ok(din[5]), .cmp_low(din[4]),
        .late(din[3]), .timeout(din[2]), .pulse_done(din[1]),
        .run(run), .startup(startup), .cal_mode(cal_mode), .cal_pulse(cal_pulse),
        .cal_done(cal_done), .trim(trim)
    );

    assign dout = {run, cal_done, startup, cal_mode, cal_pulse, trim};
endmodule
