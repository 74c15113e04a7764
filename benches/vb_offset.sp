Offset and noise of the varactor gate bias source
* The operating point at code 3 with VCTRL at VDD/2. The source offset is
* the amplifier's input error at the VDD/2 tap, and the shift is VB against
* the reference replica's VARP, which is where the varactor's edge was set.
* The noise of VB at 160 kHz is taken at the same point with PD low.

.include netlist/coil.spice
.include benches/core_fixture.inc

vdd vdd 0 {vdd}
vpd pd 0 0
vct vct 0 {vdd/2} ac 1
rct vct vc 10k
cct vc 0 100p
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 0
vk0 k0 0 0
vk1 k1 0 0

.control
op
let offset_mv = 1000*(v(xcore.vs) - v(xcore.vref))
let shift_mv = 1000*(v(xcore.vb) - v(varp))
print offset_mv
print shift_mv

* noise of VB at 160 kHz
noise v(xcore.vb) vct lin 1 160e3 160e3 1
let noise_nv = 1e9*noise1.onoise_spectrum
print noise_nv
.endc
.end
