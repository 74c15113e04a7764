Carrier after a code step
* Each step run starts from the operating point with PD low at the first
* code, VCTRL at VDD/2, and steps the code at 60 ns. The carrier is read
* 1.28 us (64 cycles of a 50 MHz CAL_CLK) after the step. Each reference run
* starts from the operating point at the second code.

.include netlist/coil.spice
.include benches/core_fixture.inc
.param b0=1 b1=1 b2=0 a0=1 a1=1 a2=0 tfine=1
.csparam supply={vdd}

vdd vdd 0 {vdd}
vpd pd 0 0
vct vct 0 {vdd/2}
rct vct vc 10k
cct vc 0 100p

* code bits, each stepping at 60 ns, FSK 00
vc0 c0s 0 pwl(0 {b0*vdd} 60n {b0*vdd} 61n {a0*vdd})
rc0 c0s c0 1k
vc1 c1s 0 pwl(0 {b1*vdd} 60n {b1*vdd} 61n {a1*vdd})
rc1 c1s c1 1k
vc2 c2s 0 pwl(0 {b2*vdd} 60n {b2*vdd} 61n {a2*vdd})
rc2 c2s c2 1k
vk k 0 0
rk0 k k0 1k
rk1 k k1 1k

* kick across the tank, as in the tuning bench
ikick tn tp pwl(0 0 0.1n 30m 0.2n 0)

* Corners every 20 ps from tfine on are breakpoints, which hold the step
* below 11 ps across the read window while the rest of the run keeps 80 ps.
* A pulse source sets no such breakpoints, and tfine = 1 s leaves a run
* without them.
vfine fine 0 pwl(0 0 20p 1 40p 0 r=0 td={tfine})
rfine fine 0 1k

* KLU factors the matrix about seven times faster than Sparse 1.3, with the
* same time points (doc/design_notes.rst, "CI run times cut")
.option klu
.option method=trap rshunt=1e12
.control
save v(tp) v(tn)

* reference at code 4
alterparam b0 = 0
alterparam a0 = 0
alterparam b1 = 0
alterparam a1 = 0
alterparam b2 = 1
alterparam a2 = 1
alterparam tfine = 1
reset
tran 12p 100n 0 12p
let vd = v(tp) - v(tn)
wrdata wake_ref_4.dat vd
echo "wakeup_step reference at code 4 done"

* reference at code 3
alterparam b0 = 1
alterparam a0 = 1
alterparam b1 = 1
alterparam a1 = 1
alterparam b2 = 0
alterparam a2 = 0
alterparam tfine = 1
reset
tran 12p 100n 0 12p
let vd = v(tp) - v(tn)
wrdata wake_ref_3.dat vd
echo "wakeup_step reference at code 3 done"

* step from code 3 to 4
alterparam b0 = 1
alterparam a0 = 0
alterparam b1 = 1
alterparam a1 = 0
alterparam b2 = 0
alterparam a2 = 1
alterparam tfine = 1.29u
reset
tran 80p 1.42u 0 80p
let vd = v(tp) - v(tn)
wrdata wake_step_34.dat vd
echo "wakeup_step step from code 3 to 4 done"

* step from code 4 to 3
alterparam b0 = 0
alterparam a0 = 1
alterparam b1 = 0
alterparam a1 = 1
alterparam b2 = 1
alterparam a2 = 0
alterparam tfine = 1.29u
reset
tran 80p 1.42u 0 80p
let vd = v(tp) - v(tn)
wrdata wake_step_43.dat vd
echo "wakeup_step step from code 4 to 3 done"
.endc
.end
