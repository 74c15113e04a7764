Comparator offsets at the window edges
* Each comparator sees its own slow ramp across its reference tap, up and
* then down, so one run gives both trips of both comparators. The ramps are
* 25 mV/us, 0.5 mV a clock cycle at 50 MHz.

vdd vdd 0 {vdd}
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

* ramps through a source impedance, 40 mV either side of each tap
.param span=0.04 rate=25k
.param ta=0.6u tb='ta+2*span/rate' tc='tb+0.3u' td='tc+2*span/rate'
vrh rh 0 pwl(0 {0.75*vdd-span} {ta} {0.75*vdd-span} {tb} {0.75*vdd+span} {tc} {0.75*vdd+span} {td} {0.75*vdd-span})
rrh rh inh 10k
crh inh 0 10p
vrl rl 0 pwl(0 {0.25*vdd+span} {ta} {0.25*vdd+span} {tb} {0.25*vdd-span} {tc} {0.25*vdd-span} {td} {0.25*vdd+span})
rrl rl inl 10k
crl inl 0 10p

* comparators under test, each loaded with a kit buffer
xabove vdd 0 gclk inh vh outn strongarm_n
xbelow vdd 0 gclk vl inl outp strongarm_p
xloadn outn_x outn vdd 0 sg13g2_buf_1
xloadp outp_x outp vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
vmarkdown markdown 0 {tc}
vmarkend markend 0 {td}
.tran 1n {td}

.control
set num_threads=1
save v(vdd) v(markdown) v(markend) v(inh) v(inl) v(vh) v(vl) v(outn) v(outp)
run
let half = v(vdd)[0]/2
let down = v(markdown)[0]
let stop = v(markend)[0]

* flips of each output on the way across and back
meas tran t_hu when v(outn)=$&half rise=1 td=0.5u
meas tran t_hd when v(outn)=$&half fall=1 td=$&down
meas tran t_lu when v(outp)=$&half rise=1 td=0.5u
meas tran t_ld when v(outp)=$&half fall=1 td=$&down
echo "progress: flips at $&t_hu $&t_hd $&t_lu $&t_ld s"

* input at each flip against the tap's mean
meas tran vr_h avg v(vh) from=0.5u to=$&stop
meas tran vr_l avg v(vl) from=0.5u to=$&stop
meas tran vc_hu find v(inh) at=t_hu
meas tran vc_hd find v(inh) at=t_hd
meas tran vc_lu find v(inl) at=t_lu
meas tran vc_ld find v(inl) at=t_ld
let trip_h = 1000*((vc_hu + vc_hd)/2 - vr_h)
let trip_l = 1000*((vc_lu + vc_ld)/2 - vr_l)
let hyst_h = 1000*abs(vc_hu - vc_hd)
let hyst_l = 1000*abs(vc_lu - vc_ld)
echo "trip_h_mv = $&trip_h"
echo "trip_l_mv = $&trip_l"
echo "hyst_h_mv = $&hyst_h"
echo "hyst_l_mv = $&hyst_l"
.endc
.end
