Tuning curves of the eight clusters
* Each point is its own transient from a fresh operating point, so the
* varactor bias network starts settled at every control voltage.

.include netlist/coil.spice
.include benches/core_fixture.inc
.param vctrl=0.6 c0v=0 c1v=0 c2v=0 push=0
.csparam supply={vdd}

vdd vdd 0 {vdd}
vpd pd 0 0
ipush tailg 0 {push}

* control voltage through the loop filter's source impedance
vct vct 0 {vctrl}
rct vct vc 10k
cct vc 0 100p

vc0 c0s 0 {c0v*vdd}
rc0 c0s c0 1k
vc1 c1s 0 {c1v*vdd}
rc1 c1s c1 1k
vc2 c2s 0 {c2v*vdd}
rc2 c2s c2 1k
vk k 0 0
rk0 k k0 1k
rk1 k k1 1k

* kick across the tank, 3 pC (30 mA for 0.1 ns) into about 6.7 pF or
* 0.45 V differential, near the final amplitude, so that every corner leaves
* at least 20 cycles within 1% of its final amplitude in 100 ns
ikick tn tp pwl(0 0 0.1n 30m 0.2n 0)

* The transients step at most 24 ps, and the figure scripts take the
* trapezoidal rule's frequency error (3.1e-4 low at 403 MHz) out of every
* reading (scripts/measure.py, trapezoidal_frequency).

* KLU factors the matrix about seven times faster than Sparse 1.3, with the
* same time points (doc/design_notes.rst, "CI run times cut")
.option klu
.option method=trap
.control
save v(tp) v(tn) i(vdd)
let half = supply/2
let points = vector(4)
let points[0] = half - 0.25
let points[1] = half + 0.25
let points[2] = half - 0.05
let points[3] = half + 0.05

* eight codes at the window edges and around the centre
let code = 0
while code lt 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  alterparam c0v = $&bit0
  alterparam c1v = $&bit1
  alterparam c2v = $&bit2
  let index = 0
  while index lt 4
    let vpoint = points[index]
    alterparam vctrl = $&vpoint
    reset
    tran 24p 100n 0 24p
    let vd = v(tp) - v(tn)
    wrdata tune_c{$&code}_p{$&index}.dat vd
    echo "tuning point code $&code vctrl $&vpoint"
    let index = index + 1
  end
  let code = code + 1
end

* tail current pushing at code 3 and the window centre
alterparam c0v = 1
alterparam c1v = 1
alterparam c2v = 0
alterparam vctrl = $&half
foreach pull 0 20n
  alterparam push = $pull
  reset
  tran 24p 100n 0 24p
  let vd = v(tp) - v(tn)
  wrdata tune_push_{$pull}.dat vd
  meas tran icore avg i(vdd) from=60n to=100n
  print icore > tune_icore_{$pull}.txt
end
.endc
.end
