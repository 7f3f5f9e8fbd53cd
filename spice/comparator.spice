.subckt comparator vin vlogic gnd ibias out vref startup en cmp_low

* BIAS
XMB1 ibias ibias vin vin sg13_hv_pmos w=2u l=4u           ; takes the 50 nA sink
XMB2 tail ibias vin vin sg13_hv_pmos w=2.5u l=4u          ; 62 nA tail, delay under 2.5 us at ss_cold and 3.3 V
C1 ibias gnd 5f

* INPUT STAGE
* The mirror diode sits on the VREF side, so the offset devices below load the
* diode node and not the high-impedance output. The wells go to VIN because a
* tail well takes about 10 us to charge from 35 nA at ss.
XM1 stage1 out tail vin sg13_hv_pmos w=6u l=3u           ; weak inversion, long for gain
XM2 load vref tail vin sg13_hv_pmos w=6u l=3u            ; weak inversion, long for gain
XM3 load load gnd gnd sg13_hv_nmos w=1u l=4u              ; 25 nA mirror
XM4 stage1 load gnd gnd sg13_hv_nmos w=1u l=4u            ; 25 nA mirror
C2 tail gnd 5f
C3 load gnd 3f
C4 stage1 gnd 2f                                          ; keep short, sets the delay

* START-UP OFFSET
* Fourteen more units beside XM2 give about 100 mV in weak inversion. The switch
* sits on the source side, where a VLOGIC gate still turns it fully on.
XMI1 startup_b startup vlogic vlogic sg13_hv_pmos w=1u l=0.45u ; logic inverter
XMI2 startup_b startup gnd gnd sg13_hv_nmos w=0.5u l=0.45u     ; logic inverter
XMX1 offset_source startup_b tail vin sg13_hv_pmos w=4u l=0.45u ; offset switch
XMX2 load vref offset_source vin sg13_hv_pmos w=6u l=3u m=14  ; 15:1 width ratio
C5 offset_source gnd 5f
C6 startup_b gnd 2f

* SECOND STAGE
XM5 stage2 stage1 gnd gnd sg13_hv_nmos w=1u l=2u          ; twice XM4 density, small gate
XM6 stage2 ibias vin vin sg13_hv_pmos w=2u l=4u           ; 50 nA load
C7 stage2 gnd 2f

* STARVED THIRD STAGE
XM7 stage3_p ibias vin vin sg13_hv_pmos w=2u l=4u         ; limits crowbar to 50 nA
XM8 stage3 stage2 stage3_p vin sg13_hv_pmos w=0.5u l=0.45u
XM9 stage3 stage2 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
C8 stage3 gnd 3f

* DEFAULT TO ASSERTED
* present rises only when the bias current flows and en is high. With no bias
* the wide short XMP2 out-leaks the small XMP1 copy, so present stays low.
XMP1 present ibias vin vin sg13_hv_pmos w=0.5u l=16u      ; slow copy outlasts the stage wake-up
XMP2 present gnd gnd gnd sg13_hv_nmos w=2u l=0.45u        ; leak pull-down
XMP3 en_b en vlogic vlogic sg13_hv_pmos w=1u l=0.45u      ; logic inverter
XMP4 en_b en gnd gnd sg13_hv_nmos w=0.5u l=0.45u          ; logic inverter
XMP5 present en_b gnd gnd sg13_hv_nmos w=1u l=0.45u       ; clears present while disabled
XMP6 absent present vin vin sg13_hv_pmos w=0.5u l=4u      ; long to limit crowbar
XMP7 absent present gnd gnd sg13_hv_nmos w=0.5u l=4u      ; long to limit crowbar
XMP8 stage2 absent gnd gnd sg13_hv_nmos w=0.5u l=0.45u    ; holds stage2 low
XMP9 stage3 present vin vin sg13_hv_pmos w=0.5u l=0.45u   ; holds stage3 high without bias
C9 present gnd 3f
C10 absent gnd 3f
C11 en_b gnd 2f

* OUTPUT TO VLOGIC
XMO1 cmp_low_b stage3 vlogic vlogic sg13_hv_pmos w=1u l=0.45u ; input swings to VIN
XMO2 cmp_low_b stage3 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMO3 cmp_low cmp_low_b vlogic vlogic sg13_hv_pmos w=1u l=0.45u
XMO4 cmp_low cmp_low_b gnd gnd sg13_hv_nmos w=0.5u l=0.45u
C12 cmp_low_b gnd 2f
C13 cmp_low gnd 5f
.ends
