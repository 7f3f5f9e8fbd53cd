comparator noise: input-referred noise of the comparator at its trip point, with the bias block
* SUPPLIES AND BIAS
Vvin vin 0 {vdd}
Vvlogic vlogic 0 {vlogic}
Venb enb 0 {vlogic}
Xbias vin vlogic 0 enb ibias_cmp zcd seq bias_ok bias
XPzcd zcd zcd vin vin sg13_hv_pmos w=2u l=4u
XPseq seq seq vlogic vlogic sg13_hv_pmos w=2u l=4u

* INPUTS
* VREF comes through the SoC's 10 kohm and OUT through 1 kohm, as in the comparator's block bench.
* The .noise input is OUT's source, held at the trip point found by the DC sweep.
Ven en 0 {vlogic}
Vst startup 0 0
Vref vref_src 0 0.6
Rref vref_src vref 10k
Vout out_src 0 dc 0.6 ac 1
Rout out_src out 1k

Xcmp vin vlogic 0 ibias_cmp out vref startup en cmp_low comparator
Ccmp_low cmp_low 0 15f

.option method=gear reltol=1e-4
.csparam half_vin={vdd/2}

.control
* TRIP POINT
* stage2 swings from rail to rail; its half-VIN crossing puts both gain stages in their linear range.
dc Vout 0.55 0.65 0.5m
meas dc coarse when v(xcmp.stage2)=$&half_vin cross=1
let low = coarse - 1m
let high = coarse + 1m
dc Vout $&low $&high 2u
meas dc trip when v(xcmp.stage2)=$&half_vin cross=1
alter Vout dc = $&trip
let trip_offset_mv = (trip - 0.6)*1e3
echo "trip_offset_mv = $&trip_offset_mv"

* NOISE IN THE BAND AND UP TO 1 MHZ
* Each noise analysis leaves its integrated totals, in V rms, in the current plot.
noise v(xcmp.stage2) Vout dec 40 200 5k
let inband_uv = inoise_total*1e6
echo "cmp_noise_inband_uv = $&inband_uv"
noise v(xcmp.stage2) Vout dec 40 200 1meg
let wide_uv = inoise_total*1e6
echo "cmp_noise_wide_uv = $&wide_uv"
.endc
.end
