Supply current of the macro
* cal_fsm is its Yosys-mapped kit cells here, because d_cosim has no
* leakage. The first transient sleeps with PD high and CAL_CLK low after the
* supply ramp; the second releases PD and runs the first calibration with the
* comparators clocked at 50 MHz. The active current is the settled one,
* averaged over 1.6 to 2.0 us after PD falls (20 clock periods): at tt the
* bias cell's boost and then its filter bypass end within about 1.2 us of
* PD falling (its timer CT holds the bypass about 1.1 us), and cal_fsm's
* first decision comes after its 128-cycle wait, about 2.58 us after. The
* current while the start-up runs, 0.6 to 1.0 us after PD falls, is
* printed as startup_ma, which no row bounds. Both currents come from
* transients, never from an operating point.

.include netlist/coil.spice
.include netlist/switch_drivers.spice
.include build/fariq_mapped.spice
.include build/cal_fsm_cells.spice
.param release=1 clocked=0

vsup sup 0 pwl(0 0 20n 0 420n {vdd})
rsup sup vdd 0.5
cdec vdd 0 200p
vpd pdsrc 0 pwl(0 {vdd} {release} {vdd} {release+0.1n} 0)
rpd pdsrc pd 1k
vclk clksrc 0 pulse(0 {clocked*vdd} {release+10n} 100p 100p 9.9n 20n)
rclk clksrc calclk 1k
vct vctsrc 0 {vdd/2}
rct vctsrc vctrl 2k
cct vctrl 0 20p
vfsk fsk 0 0
rfsk fsk fskin 1k
xdut vdd 0 pd vctrl fskin fskin calclk ip in qp qn code0 code1 code2 done tp tn fariq_mapped
cip ip 0 38f
cin in 0 38f
cqp qp 0 38f
cqn qn 0 38f
ikick tp 0 pwl(0 0 {release+100n} 0 {release+100.1n} 20u {release+100.2n} 0)

* KLU factors the matrix about seven times faster than Sparse 1.3, with the
* same time points (doc/design_notes.rst, "CI run times cut")
.option klu
.option method=trap
.control
save i(vsup) v(tp) v(tn) v(xdut.cmpclk)

* asleep, PD never released
tran 1n 3u 0 1n
meas tran asleep avg i(vsup) from=2u to=3u
let pd_ua = -asleep*1e6
set pd_text = "$&pd_ua"

* awake, first calibration with the comparator clock running
alterparam release = 600n
alterparam clocked = 1
reset
tran 100p 2.61u 0 80p
meas tran startup avg i(vsup) from=1.2u to=1.6u
meas tran active avg i(vsup) from=2.2u to=2.6u
meas tran swing pp v(tp) from=2.2u to=2.6u
meas tran clock_high max v(xdut.cmpclk) from=2.2u to=2.6u
echo "tank_swing_v = $&swing"
echo "comparator_clock_v = $&clock_high"
let startup_ma = -startup*1e3
echo "startup_ma = $&startup_ma"
let active_ma = -active*1e3
echo "active_ma = $&active_ma"
echo "pd_ua = $pd_text"
.endc
.end
