bias start-up after a VIN ramp
Vvin vin 0 pwl(0 0 {tramp} {vdd})
Vvlogic vlogic 0 {vlogic}
Ren vlogic en 1k

Xbias vin vlogic 0 en cmp zcd seq bias_ok bias

* CONSUMER DIODES
Vcmp vin cmp_s 0
XPcmp cmp cmp cmp_s vin sg13_hv_pmos w=2u l=4u
Vzcd vin zcd_s 0
XPzcd zcd zcd zcd_s vin sg13_hv_pmos w=2u l=4u
Vseq vlogic seq_s 0
XPseq seq seq seq_s vlogic sg13_hv_pmos w=2u l=4u
Cok bias_ok 0 5f

.option method=gear reltol=1e-4
.tran 10n {tramp+30u} 0 {tramp/200+50n}

.control
run
let iref = i(Vcmp)[length(time)-1]*1e9
echo "iref_na = $&iref"
.endc
.end
