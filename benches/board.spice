* Board around the macro: supplies, SoC signals, pads, inductor and output capacitor.

* SUPPLIES
* Both rails ramp up from zero, so the operating point is the unpowered circuit.
Vbat vbat 0 pwl(0 0 1u {vdd})
Rbat vbat vin_board 1
Cbat vin_board 0 1u
Vsense_in vin_board vin 0
Vlogic_src vlogic_src 0 pwl(0 0 1u {vlogic})
Rlogic vlogic_src vlogic_board 10
Clogic vlogic_board 0 100n
Vsense_logic vlogic_board vlogic 0

* SOC SIGNALS
Vref_src vref_src 0 0.6
Rref vref_src vref 10k
Cref vref 0 2p
* The SoC runs CLK from before EN until cal_done. Each deck stops it at the end of the period in
* which cal_done rises, by setting the pulse count (@vclk[pulse]), since the macro no longer uses it.
Vclk clk_src 0 pulse(0 {vlogic} 0.3u 5n 5n 495n 1u)
Rclk clk_src clk 1k
* EN follows the supplies by 0.5 us
Ven en_src 0 pwl(0 0 1.5u 0 1.505u {vlogic})
Ren en_src en 1k
* SoC driver outputs and wires, so that each 1 kohm source sees more than gate capacitance
Cclk clk 0 0.5p
Cen en 0 0.5p

* MACRO
Xdut vin vlogic 0 lx out vref clk en cal_done trim4 trim3 trim2 trim1 trim0 taubuck
Xpad_lx lx bondpad
Xpad_out out bondpad
* the kit's pad model carries no capacitance, so pad and board are added here
Cboard_lx lx 0 1p
Cboard_out out 0 1p

* INDUCTOR AND OUTPUT CAPACITOR
Vsense_l lx lx_coil 0
L1 lx_coil coil_dcr 100u
Rdcr coil_dcr out 4
* The capacitor's own initial voltage serves decks that start without an operating point (uic).
Cout out cout_esr 100n ic={precharge}
Resr cout_esr 0 20m
.ic v(out)={precharge}
