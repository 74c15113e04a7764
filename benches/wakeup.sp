Wake-up of the core from power-down
* The tank is started by a seeded random current sized from the tank's own
* noise (4kT/Rp over the 1.25 GHz band of a 400 ps sample), not by a kick.
* Two starts are taken: code 0 with VCTRL at VL and code 7 with VCTRL at VH.

.include netlist/coil.spice
.include benches/core_fixture.inc
.param vctrl=0.3 cv=0
.csparam supply={vdd}

vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rpd pdsrc pd 1k
vct vct 0 {vctrl}
rct vct vc 10k
cct vc 0 100p

* all code bits equal, FSK 00
vc c 0 {cv*vdd}
rc0 c c0 1k
rc1 c c1 1k
rc2 c c2 1k
vk k 0 0
rk k k0 1k
rk1 k k1 1k

* tank noise, 0.26 uA rms: the density of 0.58 uA over 6.25 GHz, in a band
* that still holds the carrier. Each new sample is a breakpoint, which
* restarts the step small, so samples far apart keep the run short, and the
* 50 ps delay keeps them off the PD edge at 200 ns, where a sample on the
* edge stopped the run with 'timestep too small' at tt and fast_hot.
vnoise nz 0 dc 0 trrandom(2 400p 50p 0.26)
rnoise nz tp 1meg

* A 1 Tohm shunt on every node lets the step pass where PD falls at ss,
* 1.08 V and 85 C, which otherwise stops with 'timestep too small'.
.option method=trap rshunt=1e12
.control
save v(tp) v(tn)
let low_threshold = 0.25*supply
let high_threshold = 0.75*supply

* code 0 at VL
alterparam cv = 0
alterparam vctrl = $&low_threshold
reset
tran 80p 2.3u 0 80p
let vd = v(tp) - v(tn)
linearize vd
wrdata wake_c0.dat vd

* code 7 at VH
alterparam cv = 1
alterparam vctrl = $&high_threshold
reset
tran 80p 2.3u 0 80p
let vd = v(tp) - v(tn)
linearize vd
wrdata wake_c7.dat vd
.endc
.end
