Bias and power-on reset start-up

* supply and power-down profiles
* v0 = 1 starts the supply at its full value for the forced point
.param v0=0 p0=0 tr=1u trel=3u ta=600u tb=1u va=0.4 tc=10u tb2=1u vb={vdd}
vsup vdd 0 pwl(0 {v0*vdd} {tr} {vdd} {ta} {vdd} {ta+tb} {va} {ta+tb+tc} {va} {ta+tb+tc+tb2} {vb})
vpdin pdin 0 pwl(0 {p0} {tr} {vdd} {trel} {vdd} {trel+1n} 0)

* power-down buffer
xpdbuf pd pdin vdd 0 sg13g2_buf_1

* bias with copies of the core's tail and varactor replica as loads
vbias vdd vddb 0
xbias vddb 0 pd tailg varp varn byp bias
xtail taild tailg vdd vdd sg13_lv_pmos w=855u l=1.5u ng=38
xrep varp varp varn 0 sg13_lv_nmos w=150u l=0.5u ng=30
rtop vdd varn 24k
rbot varn 0 24k
vtail taild taill 0
rtail taill 0 500

* power-on reset into the logic's reset input
vpor vdd vddp 0
xpor vddp 0 rstb por
xrstbuf rb rstb vdd 0 sg13g2_buf_1
xflop q qn 0 0 rb vdd 0 sg13g2_dfrbp_1

* forced operating point of the constant-gm loop
.nodeset v(xbias.VN)=0.35 v(xbias.VP)=0.65

.option method=gear
.csparam vdd_c={vdd}

.control
set noaskquit
save v(vdd) v(pd) v(rstb) v(rb) i(vtail) i(vbias) i(vpor)

set vdd_c = "$&vdd_c"
let half_vdd = 0.5*vdd_c
set half_vdd = "$&half_vdd"

* forced point: supply up, PD low, loop held in its wanted state
alterparam v0=1
alterparam p0=0
reset
op
let tail_forced = i(vtail)
set tail_forced = "$&tail_forced"
let half_forced = 0.5*tail_forced
set half_forced = "$&half_forced"

* fast case: 1 us ramp, PD release, then a dip to 0.4 V for 10 us
alterparam v0=0
alterparam p0=0
alterparam tr=1u
alterparam trel=3u
alterparam ta=600u
alterparam tb=1u
alterparam va=0.4
alterparam tc=10u
alterparam tb2=1u
reset
tran 10n 1.2m 0 0.2u
let vd = v(vdd)
let it = i(vtail)
let ib = i(vbias)
meas tran t_rel_f when v(pd)=$half_vdd fall=1
meas tran it_fin_f avg it from=560u to=590u
meas tran ib_fin_f avg ib from=560u to=590u
meas tran ib_pd avg ib from=2.5u to=2.9u
let err = abs(it - it_fin_f)/(abs(it_fin_f)+1e-12)
let late = (time gt t_rel_f) * (time lt 590u) * (err gt 0.1)
let t_out = vecmax(late*time)
let settle_f = (t_out - t_rel_f)*1e6
set settle_f = "$&settle_f"
set it_fin_f = "$&it_fin_f"
let tail_ua = it_fin_f*1e6
let bias_ua = ib_fin_f*1e6
let bias_pd_na = ib_pd*1e9
set tail_ua = "$&tail_ua"
set bias_ua = "$&bias_ua"
set bias_pd_na = "$&bias_pd_na"

* reset pulse: low while the supply can run the logic, then high at full supply
let low = (v(rb) lt 0.3*vd) * (vd gt 0.6)
let high = (v(rb) gt 0.7*vd) * (vd gt 0.9*$vdd_c)
let low_a = low*(time lt 600u)
let t_low_a = vecmax(low_a*time)
let high_a = high*(time gt t_low_a)*(time lt 600u)
let miss_ramp_f = 1 - (vecmax(low_a) gt 0.5)*(vecmax(high_a) gt 0.5)
let low_d = low*(time gt 600u)
let t_low_d = vecmax(low_d*time)
let high_d = high*(time gt t_low_d)*(time gt 600u)
let miss_dip = 1 - (vecmax(low_d) gt 0.5)*(vecmax(high_d) gt 0.5)
set miss_ramp_f = "$&miss_ramp_f"
set miss_dip = "$&miss_dip"

* slow case: 1 ms ramp, PD release, then a 1 ms fall for the falling trip
alterparam tr=1m
alterparam trel=1.05m
alterparam ta=1.2m
alterparam tb=1m
alterparam va=0.3
alterparam tc=10u
alterparam tb2=10u
alterparam vb=0.3
reset
* A 1 us maximum step stopped with "timestep too small" in the reset buffer
* at the POR trip for some bias cells, so the slow ramp takes 0.5 us.
tran 10n 2.25m 0 0.5u
let vd = v(vdd)
let it = i(vtail)
let ip = i(vpor)
meas tran t_rel_s when v(pd)=$half_vdd fall=1
meas tran it_fin_s avg it from=1.17m to=1.19m
meas tran ip_fin avg ip from=1.17m to=1.19m
let err = abs(it - it_fin_s)/(abs(it_fin_s)+1e-12)
let late = (time gt t_rel_s) * (time lt 1.19m) * (err gt 0.1)
let t_out = vecmax(late*time)
let settle_s = (t_out - t_rel_s)*1e6
set settle_s = "$&settle_s"
set it_fin_s = "$&it_fin_s"
let por_na = ip_fin*1e9
set por_na = "$&por_na"

let low = (v(rb) lt 0.3*vd) * (vd gt 0.6)
let high = (v(rb) gt 0.7*vd) * (vd gt 0.9*$vdd_c)
let low_s = low*(time lt 1.2m)
let t_low_s = vecmax(low_s*time)
let high_s = high*(time gt t_low_s)*(time lt 1.2m)
let miss_ramp_s = 1 - (vecmax(low_s) gt 0.5)*(vecmax(high_s) gt 0.5)
set miss_ramp_s = "$&miss_ramp_s"

* trip points from the output against the supply
let up = (v(rstb) gt 0.5*vd)*(vd gt 0.5)
let up_ramp = up*(time lt 1m)
let fall_part = (1 - up)*(time gt 1.2m)*(vd gt 0.5)
let rise_ok = 0
let fall_ok = 0
if vecmax(up_ramp) gt 0.5
  meas tran t_rise when v(rstb)=0.5*v(vdd) rise=1 from=0.2m to=1m
  meas tran v_rise find v(vdd) at=t_rise
  let rise_ok = 1
end
if vecmax(fall_part) gt 0.5
  meas tran t_fall when v(rstb)=0.5*v(vdd) fall=1 from=1.2m to=2.2m
  meas tran v_fall find v(vdd) at=t_fall
  let fall_ok = 1
end

* figures
let settle = ($settle_f gt $settle_s)*$settle_f + ($settle_f le $settle_s)*$settle_s
let started = ($it_fin_f gt $half_forced)*($it_fin_s gt $half_forced)
if started gt 0.5
  echo "settle_us = $&settle"
end
let misses = $miss_ramp_f + $miss_ramp_s + $miss_dip
echo "por_misses = $&misses"
if rise_ok gt 0.5
  echo "por_rise_v = $&v_rise"
end
if fall_ok gt 0.5
  echo "por_fall_v = $&v_fall"
end
echo "tail_ua = $tail_ua"
echo "bias_ua = $bias_ua"
let tail_forced_ua = $tail_forced*1e6
echo "tail_forced_ua = $&tail_forced_ua"
echo "bias_pd_na = $bias_pd_na"
echo "por_na = $por_na"
.endc

.end
