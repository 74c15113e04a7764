Quadrature error at the PPF taps
* The PPF is driven by the core's own tank, held passive with PD high, and an
* AC current across it stands in for the oscillating pair. Phase at each tap
* is read at 402, 403.5 and 405 MHz.

.include netlist/coil.spice
.include benches/core_fixture.inc
.csparam supply={vdd}

vdd vdd 0 {vdd}
vpd pd 0 {vdd}
vct vc 0 {vdd/2}
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 0
vk0 k0 0 0
vk1 k1 0 0
idrive tn tp dc 0 ac 1m

.control
save v(ip) v(in) v(qp) v(qn)
foreach frequency 402e6 403.5e6 405e6
  ac lin 1 $frequency $frequency
  let phase_ip = ph(v(ip))*180/pi
  let phase_qp = ph(v(qp))*180/pi
  let phase_in = ph(v(in))*180/pi
  let phase_qn = ph(v(qn))*180/pi
  let gain_ip = mag(v(ip))
  let gain_qp = mag(v(qp))
  print frequency phase_ip phase_qp phase_in phase_qn gain_ip gain_qp >> iq_phases.txt
end
.endc
.end
