comparator trip, hysteresis, current and delay

* supplies and window reference
vdd vdd 0 {vdd}
vcmp vdd vddc 0
vpd pd 0 0
xref vdd 0 pd vh vl window_ref
cwh vh 0 5f
cwl vl 0 5f

* clock through a kit buffer and clock gate
.param period=20n
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
rclk clksrc clkin 1k
xbclk clkbuf clkin vdd 0 sg13g2_buf_1
rgate vdd gate 1k
xgate gclk clkbuf gate vdd 0 sg13g2_lgcp_1
cwclk gclk 0 5f

* control voltage through the loop filter impedance
* Ramp slowly only near VL and VH, because the 1 us filter lag would make a uniform slow ramp about twice as long.
.param lo='0.25*vdd-0.06' hi='0.75*vdd+0.06'
.param slow=40k fast=200k
.param ta=2u
.param tb='ta+0.12/slow'
.param tc='tb+(0.5*vdd-0.37)/fast'
.param td='tc+(0.31)/slow'
.param te='td+3u'
.param tf='te+0.12/slow'
.param tg='tf+(0.5*vdd-0.37)/fast'
.param th='tg+(0.31)/slow'
.param tend='th+2u'
vramp ramp 0 pwl(0 {lo} {ta} {lo} {tb} {lo+0.12} {tc} {0.75*vdd-0.25} {td} {hi}
+ {te} {hi} {tf} {hi-0.12} {tg} {0.25*vdd+0.25} {th} {lo})
rflt ramp vctrl 10k
cflt vctrl 0 100p

* comparators under test, each loaded with a kit buffer
xabove vddc 0 gclk vctrl vh outn strongarm_n
xbelow vddc 0 gclk vl vctrl outp strongarm_p
xloadn outn_x outn vdd 0 sg13g2_buf_1
xloadp outp_x outp vdd 0 sg13g2_buf_1

* delay copies on their own clock gate, input toggled by 5 mV each cycle in the reset phase
* Stop their clock after the delay is taken, to keep the long ramp quick.
vgated gatedsrc 0 pwl(0 {vdd} 1.1u {vdd} 1.1002u 0)
rgated gatedsrc gated 1k
xgated gclkd clkbuf gated vdd 0 sg13g2_lgcp_1
vcmn cmn 0 {0.75*vdd}
vdinn dinn 0 pulse({0.75*vdd+5m} {0.75*vdd-5m} {period} 100p 100p {period-100p} {2*period})
rcmn cmn dmn 1k
rdinn dinn dpn 1k
xdelayn vdd 0 gclkd dpn dmn outdn strongarm_n
vcmp2 cmp 0 {0.25*vdd}
vdinp dinp 0 pulse({0.25*vdd+5m} {0.25*vdd-5m} {period} 100p 100p {period-100p} {2*period})
rcmp cmp dmp 1k
rdinp dinp dpp 1k
xdelayp vdd 0 gclkd dpp dmp outdp strongarm_p
xloaddn outdn_x outdn vdd 0 sg13g2_buf_1
xloaddp outdp_x outdp vdd 0 sg13g2_buf_1

* Tighten reltol, because fast_hot stops with timestep too small on the ladder top at the default.
.option method=gear reltol=1e-4
.tran 1n {tend}

* carry the schedule into the control block
vmarkdown markdown 0 {te}
vmarkend markend 0 {tend}

.control
set num_threads=1
save v(vdd) v(markdown) v(markend) v(vctrl) v(vh) v(vl) v(outn) v(outp) v(gclkd) v(outdn) v(outdp) i(vcmp)
run
let half = v(vdd)[0]/2
let down = v(markdown)[0]
let stop = v(markend)[0]

* find the flips of each output on the way up and down
meas tran t_hu when v(outn)=$&half rise=1 td=1u
meas tran t_hd when v(outn)=$&half fall=1 td=$&down
meas tran t_lu when v(outp)=$&half fall=1 td=1u
meas tran t_ld when v(outp)=$&half rise=1 td=$&down
echo "progress: flips at $&t_hu $&t_hd $&t_lu $&t_ld s"

* trip points against the mean reference over the last microsecond
let t1 = t_hu - 1u
meas tran vc_hu find v(vctrl) at=t_hu
meas tran vr_hu avg v(vh) from=$&t1 to=$&t_hu
let t1 = t_hd - 1u
meas tran vc_hd find v(vctrl) at=t_hd
meas tran vr_hd avg v(vh) from=$&t1 to=$&t_hd
let t1 = t_lu - 1u
meas tran vc_lu find v(vctrl) at=t_lu
meas tran vr_lu avg v(vl) from=$&t1 to=$&t_lu
let t1 = t_ld - 1u
meas tran vc_ld find v(vctrl) at=t_ld
meas tran vr_ld avg v(vl) from=$&t1 to=$&t_ld
let hu = 1000*(vc_hu - vr_hu)
let hd = 1000*(vc_hd - vr_hd)
let lu = 1000*(vc_lu - vr_lu)
let ld = 1000*(vc_ld - vr_ld)
echo "progress: trips up and down, above $&hu $&hd mV, below $&lu $&ld mV"
let trip_h = (hu + hd)/2
let trip_l = (lu + ld)/2
let hyst = abs(hu - hd)
if abs(lu - ld) > hyst
  let hyst = abs(lu - ld)
end

* ladder taps as shares of the supply
meas tran vh_avg avg v(vh) from=1u to=$&stop
meas tran vl_avg avg v(vl) from=1u to=$&stop
let vh_ratio = vh_avg/(2*half)
let vl_ratio = vl_avg/(2*half)

* supply current of the two comparators
meas tran i_avg avg i(vcmp) from=1u to=$&stop
let cmp = 1e6*i_avg

* clock to output at 5 mV overdrive, both edges of both copies
meas tran d_nr trig v(gclkd) val=$&half rise=1 td=1u targ v(outdn) val=$&half rise=1 td=1u
meas tran d_nf trig v(gclkd) val=$&half rise=1 td=1.02u targ v(outdn) val=$&half fall=1 td=1.02u
meas tran d_pr trig v(gclkd) val=$&half rise=1 td=1u targ v(outdp) val=$&half rise=1 td=1u
meas tran d_pf trig v(gclkd) val=$&half rise=1 td=1.02u targ v(outdp) val=$&half fall=1 td=1.02u
echo "progress: delays $&d_nr $&d_nf $&d_pr $&d_pf s"
let delay = d_nr
if d_nf > delay
  let delay = d_nf
end
if d_pr > delay
  let delay = d_pr
end
if d_pf > delay
  let delay = d_pf
end
let delay = 1e12*delay

echo "trip_h_mv = $&trip_h"
echo "trip_l_mv = $&trip_l"
echo "hyst_mv = $&hyst"
echo "cmp_ua = $&cmp"
echo "delay_ps = $&delay"
echo "vh_ratio = $&vh_ratio"
echo "vl_ratio = $&vl_ratio"
.endc
.end
