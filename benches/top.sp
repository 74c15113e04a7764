Whole FARIQ macro with cal_fsm through d_cosim
* VCTRL is driven open loop through the bench loop filter's source impedance.
* The profile starts above VH, falls below VL, returns to the window and
* calibration ends. PD pulses once before DONE and once after it, with
* CAL_CLK stopped together with PD. The wake-up after DONE sees VCTRL above
* VH and stores one step, which the next wake-up applies at its start.

.include netlist/coil.spice
.include netlist/switch_drivers.spice
.include netlist/fariq.spice
.include netlist/cal_fsm_cosim.spice
.model cal_fsm_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm.vvp"] delay=10p
.csparam supply={vdd}

* supply ramp with PD held high, then the source impedance and decoupling.
* PD stays high for 4.6 us after the ramp, because the power-on reset
* releases up to 3.9 us after VDD has settled at slow_cold.
vsup sup 0 pwl(0 0 20n 0 420n {vdd})
rsup sup vdd 0.5
cdec vdd 0 200p

* power-down
vpd pdsrc 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0 8u 0 8.0001u {vdd} 8.4u {vdd} 8.4001u 0
+ 14u 0 14.0001u {vdd} 14.3u {vdd} 14.3001u 0 17.3u 0 17.3001u {vdd} 17.5u {vdd} 17.5001u 0)
rpd pdsrc pd 1k

* calibration clock, 50 MHz bursts that stop low with PD
vclk1 clka 0 pulse(0 {vdd} 5.01u 100p 100p 9.9n 20n 149)
vclk2 clkb clka pulse(0 {vdd} 8.41u 100p 100p 9.9n 20n 279)
vclk3 clkc clkb pulse(0 {vdd} 14.31u 100p 100p 9.9n 20n 149)
vclk4 clksrc clkc pulse(0 {vdd} 17.51u 100p 100p 9.9n 20n 99)
rclk clksrc calclk 1k

* control voltage profile through the loop filter's source impedance
vct vctsrc 0 pwl(0 {vdd/2+0.4} 8.6u {vdd/2+0.4} 9.6u {vdd/2-0.4} 11.2u {vdd/2-0.4}
+ 11.6u {vdd/2} 14.1u {vdd/2} 14.2u {vdd/2+0.4} 17.35u {vdd/2+0.4} 17.45u {vdd/2})
rct vctsrc vctrl 2k
cct vctrl 0 20p

* FSK held at 00
vfsk fsk 0 0
rfsk fsk fskin 1k

xdut vdd 0 pd vctrl fskin fskin calclk ip in qp qn code0 code1 code2 done tp tn fariq

* loads
cip ip 0 38f
cin in 0 38f
cqp qp 0 38f
cqn qn 0 38f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
cdone done 0 10f

* seeded kick into the tank at each wake-up
ikick tp 0 pwl(0 0 5.1u 0 5.1001u 20u 5.1002u 0 8.5u 0 8.5001u 20u 8.5002u 0
+ 14.4u 0 14.4001u 20u 14.4002u 0 17.6u 0 17.6001u 20u 17.6002u 0)

* KLU factors the matrix about seven times faster than Sparse 1.3, with the
* same time points (doc/design_notes.rst, "CI run times cut")
.option klu
.option method=trap
.control
save v(code0) v(code1) v(code2) v(done) v(ip) v(in) v(qp) v(qn) v(xdut.cmpclk) v(vdd)
tran 100p 19.5u 0 80p
wrdata top_logic.dat v(code0) v(code1) v(code2) v(done) v(vdd)
let half = supply/2
let errors = 0

* code and DONE at each check time
compose times values 0.9u 7.9u 8.3u 10.9u 11.5u 13u 13.8u 14.2u 16.5u 17.2u 17.4u 18u 19.4u
compose codes values 3 4 4 4 3 3 3 3 3 3 3 4 4
compose dones values 0 0 0 0 0 0 1 1 1 1 1 1 1
let checks = length(times)
let index = 0
while index lt checks
  let at = times[index]
  meas tran bit0 find v(code0) at=$&at
  meas tran bit1 find v(code1) at=$&at
  meas tran bit2 find v(code2) at=$&at
  meas tran flag find v(done) at=$&at
  let got = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half)
  let gotdone = flag gt half
  if (got ne codes[index]) or (gotdone ne dones[index])
    let errors = errors + 1
    echo "miss at $&at s: code $&got DONE $&gotdone"
  end
  let index = index + 1
end

* oscillation at the four taps after each wake-up
compose starts values 6.6u 10u 15.9u 19u
let index = 0
while index lt 4
  let from = starts[index]
  let to = from + 0.4u
  meas tran swing_ip pp v(ip) from=$&from to=$&to
  meas tran swing_in pp v(in) from=$&from to=$&to
  meas tran swing_qp pp v(qp) from=$&from to=$&to
  meas tran swing_qn pp v(qn) from=$&from to=$&to
  let least = swing_ip
  if swing_in lt least
    let least = swing_in
  end
  if swing_qp lt least
    let least = swing_qp
  end
  if swing_qn lt least
    let least = swing_qn
  end
  echo "wake-up $&index: smallest tap swing $&least V"
  if least lt 0.1
    let errors = errors + 1
    echo "miss: taps not oscillating after wake-up $&index"
  end
  let index = index + 1
end

* comparator clock running before DONE and stopped after each decision
meas tran clk_low min v(xdut.cmpclk) from=7u to=7.5u
meas tran clk_high max v(xdut.cmpclk) from=7u to=7.5u
if (clk_low gt half) or (clk_high lt half)
  let errors = errors + 1
  echo "miss: comparator clock not running before DONE"
end
meas tran clk_done max v(xdut.cmpclk) from=13.7u to=14u
if clk_done gt half
  let errors = errors + 1
  echo "miss: comparator clock runs after DONE"
end
meas tran clk_later max v(xdut.cmpclk) from=17.1u to=17.3u
if clk_later gt half
  let errors = errors + 1
  echo "miss: comparator clock runs after the later decision"
end

echo "errors = $&errors"
.endc
.end
