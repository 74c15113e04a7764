Wake-up of the core from power-down
* The tank is started by a seeded random current sized from the tank's own
* noise (4kT/Rp over the 6.25 GHz band of an 80 ps sample), not by a kick.

.include netlist/coil.spice
.include benches/core_fixture.inc
.csparam supply={vdd}

vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rpd pdsrc pd 1k
vct vct 0 {vdd/2}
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
rk k k0 1k
rk1 k k1 1k

* tank noise, 0.58 uA rms
vnoise nz 0 dc 0 trrandom(2 80p 0 0.58)
rnoise nz tp 1meg

.option method=trap
.control
save v(tp) v(tn)
tran 80p 2.6u 0 80p
let vd = v(tp) - v(tn)
linearize vd
wrdata wake.dat vd
.endc
.end
