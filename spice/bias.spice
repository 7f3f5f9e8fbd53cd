.subckt bias vin vlogic gnd en ibias_cmp ibias_zcd ibias_seq bias_ok

* ENABLE LEVEL SHIFT
XMI1 en_b en vlogic vlogic sg13_hv_pmos w=1u l=0.45u      ; logic inverter
XMI2 en_b en gnd gnd sg13_hv_nmos w=0.5u l=0.45u          ; logic inverter
XML1 en_hv_b en gnd gnd sg13_hv_nmos w=2u l=0.45u         ; must beat the latch pull-up at 1.08 V
XML2 en_hv en_b gnd gnd sg13_hv_nmos w=2u l=0.45u         ; must beat the latch pull-up at 1.08 V
XML3 en_hv_b en_hv vin vin sg13_hv_pmos w=0.5u l=2u       ; weak latch pull-up
XML4 en_hv en_hv_b vin vin sg13_hv_pmos w=0.5u l=2u       ; weak latch pull-up
C1 en_b gnd 2f
C2 en_hv gnd 3f
C3 en_hv_b gnd 3f

* BETA MULTIPLIER
XM1 ngate ngate gnd gnd sg13_hv_nmos w=2u l=4u            ; weak inversion unit
XM2 pgate ngate source gnd sg13_hv_nmos w=2u l=4u m=4     ; K = 4 sets the resistor drop
XM3 pgate pgate vin vin sg13_hv_pmos w=2u l=8u            ; long for mirror accuracy
XM4 ngate pgate vin vin sg13_hv_pmos w=2u l=8u            ; long for mirror accuracy
XR1 source r1 gnd rhigh w=0.5u l=50u                      ; ten segments set 25 nA
XR2 r1 r2 gnd rhigh w=0.5u l=50u
XR3 r2 r3 gnd rhigh w=0.5u l=50u
XR4 r3 r4 gnd rhigh w=0.5u l=50u
XR5 r4 r5 gnd rhigh w=0.5u l=50u
XR6 r5 r6 gnd rhigh w=0.5u l=50u
XR7 r6 r7 gnd rhigh w=0.5u l=50u
XR8 r7 r8 gnd rhigh w=0.5u l=50u
XR9 r8 r9 gnd rhigh w=0.5u l=50u
XR10 r9 gnd gnd rhigh w=0.5u l=50u
C4 ngate gnd 10f                                          ; gate line to the output mirrors
C5 pgate gnd 5f
C6 source gnd 5f

* DISABLE
XMD1 ngate en_hv_b gnd gnd sg13_hv_nmos w=0.5u l=0.45u    ; holds the core off
XMD2 pgate en_hv vin vin sg13_hv_pmos w=0.5u l=0.45u      ; holds the core off

* START-UP
* kick stays high while the core carries no current. The capacitor couples it up
* with a VIN ramp and the disable switch presets it, so the core always gets a
* kick, and the core's own mirror pulls it to ground once running.
XMS1 pgate kick kick_source gnd sg13_hv_nmos w=0.5u l=8u  ; long to limit the kick overshoot
XMS2 kick_source en_hv ngate gnd sg13_hv_nmos w=0.5u l=0.45u ; blocks the kick while disabled
XMS3 kick ngate gnd gnd sg13_hv_nmos w=2u l=4u m=4        ; discharges kick once running
XMS4 kick en_hv vin vin sg13_hv_pmos w=0.5u l=0.45u       ; presets kick while disabled
XCS1 vin kick cap_cmim w=10u l=10u                        ; couples kick up with VIN
C7 kick gnd 3f

* OUTPUT MIRRORS
XMO1 ibias_cmp ngate gnd gnd sg13_hv_nmos w=2u l=4u m=2   ; 50 nA
XMO2 ibias_zcd ngate gnd gnd sg13_hv_nmos w=2u l=4u m=4   ; 100 nA
XMO3 ibias_seq ngate gnd gnd sg13_hv_nmos w=2u l=4u m=4   ; 100 nA

* READY FLAG
* The first stage is starved by core mirrors so the slow fall of kick costs no
* crowbar current.
XMK1 ready_p pgate vin vin sg13_hv_pmos w=2u l=8u         ; starved pull-up
XMK2 ready kick ready_p vin sg13_hv_pmos w=0.5u l=0.45u
XMK3 ready kick ready_n gnd sg13_hv_nmos w=0.5u l=0.45u
XMK4 ready_n ngate gnd gnd sg13_hv_nmos w=2u l=4u         ; starved pull-down
XMK5 ready en_hv_b gnd gnd sg13_hv_nmos w=0.5u l=0.45u    ; clears ready while disabled
XMK6 ready_b ready vin vin sg13_hv_pmos w=0.5u l=1u       ; small to limit crowbar
XMK7 ready_b ready gnd gnd sg13_hv_nmos w=0.5u l=1u       ; small to limit crowbar
XMK8 bias_ok ready_b vlogic vlogic sg13_hv_pmos w=1u l=0.45u ; down-shift, input swings to VIN
XMK9 bias_ok ready_b gnd gnd sg13_hv_nmos w=0.5u l=0.45u
C8 ready gnd 3f
C9 ready_b gnd 3f
C10 bias_ok gnd 5f
.ends
