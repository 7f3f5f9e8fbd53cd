* taubuck top level
.subckt taubuck vin vlogic gnd lx out vref clk en cal_done trim4 trim3 trim2 trim1 trim0

* POWER PATH
Xpower vin vlogic gnd lx out en_i hs_on ls_on sw2_off sample trip power_stage
Xseq vin vlogic gnd ibias_seq lx vref run cmp_low zc cal_mode cal_pulse sw2_off sample hs_on ls_on zcd_en strobe
+ pulse_done timeout trip sequencer

* SENSING
Xbias vin vlogic gnd en_i ibias_cmp ibias_zcd ibias_seq bias_ok bias
Xcmp vin vlogic gnd ibias_cmp out vref startup en_i cmp_low comparator
Xzcd vin vlogic gnd ibias_zcd lx zcd_en trim4 trim3 trim2 trim1 trim0 zc zcd
Xlatch vin vlogic gnd lx strobe cal_mode late polarity_latch

* ENABLE AND POWER-ON RESET
* en_i holds the bias, the sequencer's run and cal_ctrl in reset until VLOGIC has passed the
* power-on level, also with EN tied to VLOGIC.
Xpor vlogic gnd por_ok por
Xen_gate en_nb en por_ok vlogic gnd sg13g2_nand2_2
Xen en_i en_nb vlogic gnd sg13g2_inv_4

* CALIBRATION LOGIC
* cal_ctrl runs as its RTL in d_cosim; kit cells at transistor level drive and load each of its ports.
Xlin_en en_l en_i vlogic gnd sg13g2_buf_1
Xlin_bias bias_ok_l bias_ok vlogic gnd sg13g2_buf_1
Xlin_cmp cmp_low_l cmp_low vlogic gnd sg13g2_buf_1
Xlin_late late_l late vlogic gnd sg13g2_buf_1
Xlin_timeout timeout_l timeout vlogic gnd sg13g2_buf_1
Xlin_done pulse_done_l pulse_done vlogic gnd sg13g2_buf_1
Xlin_clk clk_l clk vlogic gnd sg13g2_buf_1
Aread [en_l bias_ok_l cmp_low_l late_l timeout_l pulse_done_l clk_l]
+ [d_en d_bias_ok d_cmp_low d_late d_timeout d_pulse_done d_clk] logic_threshold
Alogic [d_en d_bias_ok d_cmp_low d_late d_timeout d_pulse_done d_clk]
+ [d_run d_cal_done d_startup d_cal_mode d_cal_pulse d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] null cal_ctrl_rtl
Adrive [d_run d_cal_done d_startup d_cal_mode d_cal_pulse d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [run_l cal_done_l startup_l cal_mode_l cal_pulse_l trim4_l trim3_l trim2_l trim1_l trim0_l] logic_driver
Xlout_run run run_l vlogic gnd sg13g2_buf_1
Xlout_done cal_done cal_done_l vlogic gnd sg13g2_buf_1
Xlout_startup startup startup_l vlogic gnd sg13g2_buf_1
Xlout_mode cal_mode cal_mode_l vlogic gnd sg13g2_buf_1
Xlout_pulse cal_pulse cal_pulse_l vlogic gnd sg13g2_buf_1
Xlout_trim4 trim4 trim4_l vlogic gnd sg13g2_buf_1
Xlout_trim3 trim3 trim3_l vlogic gnd sg13g2_buf_1
Xlout_trim2 trim2 trim2_l vlogic gnd sg13g2_buf_1
Xlout_trim1 trim1 trim1_l vlogic gnd sg13g2_buf_1
Xlout_trim0 trim0 trim0_l vlogic gnd sg13g2_buf_1

* One threshold at half the rail: a band between two thresholds reads X on an edge, and an X on
* the clock spreads through the registers.
.model logic_threshold adc_bridge in_low={vlogic/2} in_high={vlogic/2}
.model logic_driver dac_bridge out_low=0 out_high={vlogic} t_rise=0.2n t_fall=0.2n
.model cal_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"]

.ends taubuck
