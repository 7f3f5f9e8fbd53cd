bias block bench
Vvin vin 0 {vdd}
Vvlogic vlogic 0 {vlogic}
Ven en_src 0 pwl(0 0 1u 0 1.005u {vlogic})
Ren en_src en 1k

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
.tran 10n 40u 0 20n

.control
run
meas tran m_cmp find i(Vcmp) at=39u
meas tran m_zcd find i(Vzcd) at=39u
meas tran m_seq find i(Vseq) at=39u
meas tran ivin find i(Vvin) at=39u
meas tran i_cmp_off find i(Vcmp) at=0.9u
meas tran i_zcd_off find i(Vzcd) at=0.9u
meas tran i_seq_off find i(Vseq) at=0.9u
meas tran ivin_off find i(Vvin) at=0.9u
meas tran ivlogic_off find i(Vvlogic) at=0.9u
meas tran t_ok when v(bias_ok)=0.5*{vlogic} rise=1
meas tran ivin_peak min i(Vvin) from=1u to=39u
meas tran t_hi when i(Vcmp)='1.1*m_cmp' fall=last
meas tran t_lo when i(Vcmp)='0.9*m_cmp' rise=last
let ia = m_cmp*1e9
let ib = m_zcd*1e9
let ic = m_seq*1e9
let iv = -ivin*1e9
let ia0 = i_cmp_off*1e9
let ib0 = i_zcd_off*1e9
let ic0 = i_seq_off*1e9
let iv0 = -ivin_off*1e9
let il0 = -ivlogic_off*1e9
let tok = (t_ok-1u)*1e6
let ipk = -ivin_peak*1e6
let tset = (max(t_hi,t_lo)-1u)*1e6
echo "i_cmp_na = $&ia"
echo "i_zcd_na = $&ib"
echo "i_seq_na = $&ic"
echo "ivin_na = $&iv"
echo "t_ok_us = $&tok"
echo "ivin_peak_ua = $&ipk"
echo "t_settle_us = $&tset"
echo "i_cmp_off_na = $&ia0"
echo "i_zcd_off_na = $&ib0"
echo "i_seq_off_na = $&ic0"
echo "ivin_off_na = $&iv0"
echo "ivlogic_off_na = $&il0"
wrdata bias_wave.txt i(Vcmp) v(bias_ok) v(xbias.kick) v(xbias.ngate)
.endc
.end
