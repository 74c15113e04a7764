Phase noise estimate of the core
* Leeson's form with Rp, F and the flicker corner taken from .noise and the
* amplitude from a transient, plus the terms that the differential .noise at
* the balance point cannot see. scripts/phase_noise_figures.py does the sums.

.include netlist/coil.spice
.include benches/core_fixture.inc
.param vctrl=0.6 push=0
.csparam supply={vdd}

vdd vdd 0 {vdd}
vpd pd 0 0
ipush tailg 0 {push}
* AC current across the tank, used only to find its resonance
itank tn tp dc 0 ac 1

* control voltage through the loop filter's source impedance
vct vct 0 {vctrl} ac 1
rct vct vc 10k
cct vc 0 100p

* code 3, FSK 00
vc0 c0s 0 {vdd}
rc0 c0s c0 1k
vc1 c1s 0 {vdd}
rc1 c1s c1 1k
vc2 c2s 0 0
rc2 c2s c2 1k
vk k 0 0
rk0 k k0 1k
rk1 k k1 1k

* tail replica for its drain current noise, biased from the core's operating point
vrs vrs 0 {vdd}
vrg vrg 0 0.6 ac 1
vrd vrd 0 0.35
xrep rd vrg vrs vrs sg13_lv_pmos w=380u l=1u ng=38
rrep rd vrd 1 noisy=0

* seeded kick into one side of the tank
ikick tp 0 pwl(0 0 0.1n 50u 0.2n 0)

.option method=trap
.control
save v(tp) v(tn) i(vdd) v(tailg) v(xcore.vt)
let half = supply/2
alterparam vctrl = $&half
reset

* operating point for the replica
op
let vgate = v(tailg)
let vtail = v(xcore.vt)
alter vrg dc = vgate
alter vrd dc = vtail

* amplitude and frequency at the centre
tran 12p 110n 0 12p
let vd = v(tp) - v(tn)
wrdata pn_centre.dat vd
meas tran icore avg i(vdd) from=60n to=110n
print icore > pn_icore_centre.txt
meas tran tfirst when vd=0 rise=20
meas tran tlast when vd=0 rise=40
let fnoise = 20/(tlast - tfirst)
let fdouble = 2*fnoise
set fnoise = "$&fnoise"
set fdouble = "$&fdouble"

* Kvco from two more points
let vlow = half - 0.05
alterparam vctrl = $&vlow
reset
tran 12p 110n 0 12p
let vd = v(tp) - v(tn)
wrdata pn_low.dat vd
let vhigh = half + 0.05
alterparam vctrl = $&vhigh
reset
tran 12p 110n 0 12p
let vd = v(tp) - v(tn)
wrdata pn_high.dat vd

* current pushing from a small pull on the tail gate
alterparam vctrl = $&half
alterparam push = 20n
reset
tran 12p 110n 0 12p
let vd = v(tp) - v(tn)
wrdata pn_push.dat vd
meas tran icore avg i(vdd) from=60n to=110n
print icore > pn_icore_push.txt
alterparam push = 0
reset

* balance-point noise of the core at f0 and at a low offset
noise v(tp,tn) vct lin 1 $fnoise $fnoise 1
print all > pn_noise_f0.txt
noise v(tp,tn) vct lin 1 100e3 100e3 1
print all > pn_noise_low.txt

* tail current noise near DC and near 2 f0
noise v(rd) vrg lin 1 160e3 160e3
print onoise_spectrum > pn_tail_low.txt
noise v(rd) vrg lin 1 $fdouble $fdouble
print onoise_spectrum > pn_tail_2f0.txt

* noise at the varactor bias nodes and at VCTRL
noise v(xcore.vbh) vct lin 1 160e3 160e3
print onoise_spectrum > pn_vbh.txt
noise v(xcore.gpa) vct lin 1 160e3 160e3
print onoise_spectrum > pn_gpa.txt
noise v(vc) vct lin 1 160e3 160e3
print onoise_spectrum > pn_vctrl.txt

* tank loss with the tail pushed off and the varactor bias still on
alterparam push = -5u
reset
noise v(tp,tn) vct lin 81 300e6 500e6
setplot previous
wrdata pn_tank.dat onoise_spectrum
ac lin 81 300e6 500e6
let ztank = v(tp) - v(tn)
let zreal = real(ztank)
let zimag = imag(ztank)
wrdata pn_tank_z.dat zreal zimag
.endc
.end
