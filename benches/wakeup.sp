Wake-up of the core from a long power-down
* The operating point of each wake run is taken with PD high, so the run
* starts from a power-down of unlimited length. The tank is started by a
* seeded random current sized from the tank's own noise (4kT/Rp over the
* 1.25 GHz band of a 400 ps sample), not by a kick. Each reference run starts
* from the operating point with PD low at the same code and VCTRL and gives
* the settled carrier and the final amplitude.

.include netlist/coil.spice
.include benches/core_fixture.inc
.param vctrl=0.3 cv=0 pdhigh=1 tfine=1 kick=0
.csparam supply={vdd}

vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {pdhigh*vdd} 30n {pdhigh*vdd} 30.1n 0)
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

* tank noise, 0.21 uA rms held for 1 ns: the density of 0.58 uA over
* 6.25 GHz at 400 MHz, after the sample-and-hold's sinc squared. Each new
* sample is a breakpoint, which restarts the step small, so 1 ns samples
* keep the run short. The 550 ps delay keeps them off the PD edge at 30 ns,
* where a sample on the edge stopped the run with 'timestep too small'.
vnoise nz 0 dc 0 trrandom(2 1n 550p 0.208)
rnoise nz tp 1meg

* kick of the reference runs, as in the tuning bench
ikick tn tp pwl(0 0 0.1n {kick} 0.2n 0)

* Corners every 20 ps from tfine on are breakpoints, which hold the step
* below 11 ps across the read window while the rest of the run keeps 80 ps.
* A pulse source sets no such breakpoints, and tfine = 1 s leaves a run
* without them.
vfine fine 0 pwl(0 0 20p 1 40p 0 r=0 td={tfine})
rfine fine 0 1k

* KLU factors the matrix about seven times faster than Sparse 1.3, with the
* same time points (doc/design_notes.rst, "CI run times cut")
.option klu

* A 1 Tohm shunt on every node lets the step pass where PD falls at ss,
* 1.08 V and 85 C, which otherwise stops with 'timestep too small'.
.option method=trap rshunt=1e12
.control
save v(tp) v(tn) v(tailg) v(byp)
let half = 0.5*supply

* code 0 and code 7, each at VDD/2 and at the window edge of its wake-up case
set cases = ( c0_mid c0 c7_mid c7 )
set shares = ( 0.5 0.25 0.5 0.75 )
let index = 0
while index lt 4
  let position = index + 1
  set case = $cases[$&position]
  let code = floor(index/2)
  let level = $shares[$&position]*supply
  alterparam cv = $&code
  alterparam vctrl = $&level
  echo "wakeup case $case code $&code vctrl $&level"

  * reference from the operating point with PD low
  alterparam pdhigh = 0
  alterparam kick = 30m
  alterparam tfine = 1
  reset
  tran 12p 100n 0 12p
  let vd = v(tp) - v(tn)
  wrdata wake_ref_{$case}.dat vd
  meas tran tail_ref find v(tailg) at=0
  print tail_ref > wake_tail_ref_{$case}.txt
  echo "wakeup reference $case done"

  * wake from PD high, read 2.5 us after PD falls
  alterparam pdhigh = 1
  alterparam kick = 0
  alterparam tfine = 2.48u
  reset
  tran 80p 2.61u 0 80p
  let vd = v(tp) - v(tn)
  wrdata wake_{$case}.dat vd
  meas tran tail_open find v(tailg) when v(byp)=$&half fall=1
  print tail_open > wake_tail_open_{$case}.txt
  echo "wakeup run $case done"
  let index = index + 1
end
.endc
.end
