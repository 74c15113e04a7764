Supply current of the macro
* One macro runs its first calibration with cal_fsm through d_cosim while the
* other sleeps with PD high and CAL_CLK low, with cal_fsm as its mapped kit
* cells, because d_cosim has no leakage. Both currents come from the
* transient, never from an operating point.

.include netlist/coil.spice
.include netlist/fariq.spice
.include netlist/cal_fsm_cosim.spice
.include build/fariq_mapped.spice
.include build/cal_fsm_cells.spice
.model cal_fsm_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm.vvp"] delay=10p

* active macro
vsupa supa 0 pwl(0 0 20n 0 420n {vdd})
rsupa supa vdda 0.5
cdeca vdda 0 200p
vpda pdsrca 0 pwl(0 {vdd} 600n {vdd} 600.1n 0)
rpda pdsrca pda 1k
vclk clksrc 0 pulse(0 {vdd} 610n 100p 100p 9.9n 20n)
rclk clksrc calclka 1k
vcta vctsrca 0 {vdd/2}
rcta vctsrca vctrla 2k
ccta vctrla 0 20p
vfska fska 0 0
rfska fska fskina 1k
xact vdda 0 pda vctrla fskina fskina calclka ipa ina qpa qna a0 a1 a2 adone tpa tna fariq
cipa ipa 0 38f
cina ina 0 38f
cqpa qpa 0 38f
cqna qna 0 38f
ikick tpa 0 pwl(0 0 700n 0 700.1n 20u 700.2n 0)

* sleeping macro
vsups sups 0 pwl(0 0 20n 0 420n {vdd})
rsups sups vdds 0.5
cdecs vdds 0 200p
vpds pdsrcs 0 {vdd}
rpds pdsrcs pds 1k
vclks clks 0 0
rclks clks calclks 1k
vcts vctsrcs 0 {vdd/2}
rcts vctsrcs vctrls 2k
ccts vctrls 0 20p
vfsks fsks 0 0
rfsks fsks fskins 1k
xsleep vdds 0 pds vctrls fskins fskins calclks ips ins qps qns s0 s1 s2 sdone tps tns fariq_mapped
cips ips 0 38f
cins ins 0 38f
cqps qps 0 38f
cqns qns 0 38f

.option method=trap
.control
save i(vsupa) i(vsups) v(tpa) v(tna)
tran 100p 3.5u 0 80p
meas tran active avg i(vsupa) from=2.2u to=3.1u
meas tran asleep avg i(vsups) from=2.5u to=3.5u
meas tran swing pp v(tpa) from=2.2u to=3.1u
let active_ma = -active*1e3
let pd_ua = -asleep*1e6
echo "tank_swing_v = $&swing"
echo "active_ma = $&active_ma"
echo "pd_ua = $&pd_ua"
.endc
.end
