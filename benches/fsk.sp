FSK deviation of the core
* Codes 3 and 4 bracket 403.5 MHz at every corner. Each runs the four FSK
* states from the same operating point and kick, so the transients match
* and the small steps are read as differences.

.include netlist/coil.spice
.include benches/core_fixture.inc
.param c2v=0 c1v=1 c0v=1 k1v=0 k0v=0
.csparam supply={vdd}

vdd vdd 0 {vdd}
vpd pd 0 0
vct vct 0 {vdd/2}
rct vct vc 10k
cct vc 0 100p

vc0 c0s 0 {c0v*vdd}
rc0 c0s c0 1k
vc1 c1s 0 {c1v*vdd}
rc1 c1s c1 1k
vc2 c2s 0 {c2v*vdd}
rc2 c2s c2 1k
vk0 k0s 0 {k0v*vdd}
rk0 k0s k0 1k
vk1 k1s 0 {k1v*vdd}
rk1 k1s k1 1k

* seeded kick into one side of the tank
ikick tp 0 pwl(0 0 0.1n 50u 0.2n 0)

* The transients step at most 24 ps, and the figure scripts take the
* trapezoidal rule's frequency error (3.1e-4 low at 403 MHz) out of every
* reading (scripts/measure.py, trapezoidal_frequency).

* KLU factors the matrix about seven times faster than Sparse 1.3, with the
* same time points (doc/design_notes.rst, "CI run times cut")
.option klu
.option method=trap
.control
save v(tp) v(tn)
foreach code 3 4
  if $code = 3
    alterparam c2v = 0
    alterparam c1v = 1
    alterparam c0v = 1
  else
    alterparam c2v = 1
    alterparam c1v = 0
    alterparam c0v = 0
  end
  foreach state 0 1 2 3
    if $state = 0
      alterparam k1v = 0
      alterparam k0v = 0
    end
    if $state = 1
      alterparam k1v = 0
      alterparam k0v = 1
    end
    if $state = 2
      alterparam k1v = 1
      alterparam k0v = 0
    end
    if $state = 3
      alterparam k1v = 1
      alterparam k0v = 1
    end
    reset
    tran 24p 200n 0 24p
    let vd = v(tp) - v(tn)
    wrdata fsk_c{$code}_s{$state}.dat vd
    echo "fsk point code $code state $state"
  end
end
.endc
.end
