Tuning curves of the eight clusters
* Each point is its own transient from a fresh operating point, so the
* varactor bias network starts settled at every control voltage.

.include netlist/coil.spice
.param vctrl=0.6 b0=0 b1=0 b2=0
.csparam supply={vdd}

vdd vdd 0 {vdd}
vpd pd 0 0
vtg tg 0 0.6
rtg tg tgi 1k

* control voltage through the loop filter's source impedance
vct vct 0 {vctrl}
rct vct vc 10k
cct vc 0 100p

* bank switches take the inverse of the code
vb0 b0 0 {b0*vdd}
vb1 b1 0 {b1*vdd}
vb2 b2 0 {b2*vdd}
vf f 0 0

xcore vdd 0 tp tn tgi vc pd b0 b1 b2 f f vco_core
xcoil tp tn coil
xppf tp tn ip in qp qn 0 ppf
cip ip 0 38f
cin in 0 38f
cqp qp 0 38f
cqn qn 0 38f

* seeded kick into one side of the tank
ikick tp 0 pwl(0 0 0.1n 50u 0.2n 0)

.option method=trap
.control
let half = supply/2
let points = vector(4)
let points[0] = half - 0.25
let points[1] = half + 0.25
let points[2] = half - 0.05
let points[3] = half + 0.05
let code = 0
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  let bank0 = 1 - bit0
  let bank1 = 1 - bit1
  let bank2 = 1 - bit2
  alterparam b0 = $&bank0
  alterparam b1 = $&bank1
  alterparam b2 = $&bank2
  let index = 0
  while index < 4
    let vpoint = points[index]
    alterparam vctrl = $&vpoint
    reset
    tran 12p 110n 0 12p
    let vd = v(tp) - v(tn)
    wrdata tune_c{$&code}_p{$&index}.dat vd
    echo "tuning point code $&code vctrl $&vpoint"
    let index = index + 1
  end
  let code = code + 1
end
.endc
.end
