Offset of the varactor gate bias source
* The operating point at code 3 with VCTRL at VDD/2. The source offset is
* the amplifier's input error at the VDD/2 tap, and the shift is VB against
* the reference replica's VARP, which is where the varactor's edge was set.

.include netlist/coil.spice
.include benches/core_fixture.inc

vdd vdd 0 {vdd}
vpd pd 0 0
vct vct 0 {vdd/2}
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
.endc
.end
