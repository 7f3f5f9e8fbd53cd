polarity_latch block testbench

* SUPPLIES
Vin vin 0 {vdd}
Vl vl 0 {vlogic}
Vh half 0 {vlogic/2}

* LX THROUGH 100 OHM
* A first strobe at -0.3 V sets late low, so the +0.3 V case has an edge to time.
Vlx lxs 0 pwl(0 -0.3 40n -0.3 41n 0.3 90n 0.3 91n -0.3 140n -0.3 141n 0.02 190n 0.02 191n -0.02 240n -0.02)
Rlx lxs lx 100
Clx lx 0 1.5p

* ENABLE AND STROBE
Ven ens 0 pwl(0 0 5n 0 7n {vlogic})
Ren ens en 1k
Vst sts 0 pulse(0 {vlogic} 20n 1n 1n 10n 50n)
Rst sts strobe 1k

Xdut vin vl 0 lx strobe en late polarity_latch
Clate late 0 10f

.control
tran 0.05n 260n
meas tran late_p300 find v(late) at=100n
meas tran late_m300 find v(late) at=150n
meas tran late_p020 find v(late) at=200n
meas tran late_m020 find v(late) at=250n
meas tran ts1 when v(strobe)=v(half) rise=2
meas tran tl1 when v(late)=v(half) rise=1 td=65n
meas tran ts2 when v(strobe)=v(half) rise=3
meas tran tl2 when v(late)=v(half) fall=1 td=115n
meas tran ts3 when v(strobe)=v(half) rise=4
meas tran tl3 when v(late)=v(half) rise=1 td=165n
meas tran ts4 when v(strobe)=v(half) rise=5
meas tran tl4 when v(late)=v(half) fall=1 td=215n
meas tran ion avg i(Vl) from=20n to=40n
let t_decide_ns_p300 = (tl1-ts1)*1e9
let t_decide_ns_m300 = (tl2-ts2)*1e9
let t_decide_ns_p020 = (tl3-ts3)*1e9
let t_decide_ns_m020 = (tl4-ts4)*1e9
let t_decide_ns = t_decide_ns_p300
if t_decide_ns_m300 > t_decide_ns
  let t_decide_ns = t_decide_ns_m300
end
let i_strobe_avg_ua = -ion*1e6
let i_off_na = -i(Vl)[0]*1e9
let tran_points = length(time)
echo t_decide_ns_p300 = $&t_decide_ns_p300
echo t_decide_ns_m300 = $&t_decide_ns_m300
echo t_decide_ns_p020 = $&t_decide_ns_p020
echo t_decide_ns_m020 = $&t_decide_ns_m020
echo t_decide_ns = $&t_decide_ns
echo i_strobe_avg_ua = $&i_strobe_avg_ua
echo i_off_na = $&i_off_na
echo tran_points = $&tran_points
.endc
.end
