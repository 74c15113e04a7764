Phase noise estimate of the core at 402 and 405 MHz
* Leeson's form with Rp, F and the flicker corner taken from .noise and the
* amplitude from a transient, plus the terms that the differential .noise at
* the balance point cannot see. The deck first finds the code and control
* voltage that put the carrier at each frequency. scripts/phase_noise_figures.py
* does the sums.

.include netlist/coil.spice
.include benches/core_fixture.inc
.param vctrl=0.6 push=0 vbpull=0 c0v=1 c1v=1 c2v=0
.csparam supply={vdd}

vdd vdd 0 {vdd}
vpd pd 0 0
ipush tailg 0 {push}
* Current into the filtered tap ahead of the VB source. Through RBF it moves
* the source's input, so VB moves as built and Kvco of VB can be read.
ivbpull 0 xcore.vref {vbpull}
* AC current across the tank, used only to find its resonance
itank tn tp dc 0 ac 1

* control voltage through the loop filter's source impedance
vct vct 0 {vctrl} ac 1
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

* Tail copy for the tail's current noise near DC and near 2 f0. A second
* bias cell drives its gate exactly as the first drives the core's tail, so
* the reference, the mirror, the filter and its switches are all in the
* .noise run, and the copy's drain is held at the core's tail node through a
* noiseless 1 ohm sense resistor. The core's own tail cannot be used: at
* the balance point its drain current is split between the pairs, and
* .noise of the tail gate voltage alone would miss the tail's own channel
* noise. scripts/phase_noise_figures.py checks the copy against the core's
* tail in the run's netlist. The copy has a supply of its own, so i(vdd)
* stays the macro's current.
.param copy_w=855u copy_l=1.5u copy_ng=38 vtail=0.35
.csparam copy_width={copy_w}
.csparam copy_length={copy_l}
vddcopy vddcopy 0 {vdd}
xbiascopy vddcopy 0 pdi tailcopy varpcopy varncopy bypcopy bias
xtailcopy rd tailcopy vddcopy vddcopy sg13_lv_pmos w={copy_w} l={copy_l} ng={copy_ng}
vrd vrd 0 {vtail}
rrep rd vrd 1 noisy=0

* kick across the tank, 3 pC (30 mA for 0.1 ns) into about 6.7 pF or
* 0.45 V differential, near the final amplitude, so that every corner leaves
* at least 20 cycles within 1% of its final amplitude in 100 ns
ikick tn tp pwl(0 0 0.1n 30m 0.2n 0)

* Sparse 1.3 and not KLU, because ngspice's noise analysis does not run
* with KLU
.option method=trap
.control
save v(tp) v(tn) i(vdd) v(tailg) v(xcore.vt) v(tailcopy) v(xcore.vb)
echo "width = $&copy_width" > pn_tail_copy.txt
echo "length = $&copy_length" >> pn_tail_copy.txt
let half = supply/2
set half = "$&half"
let low_edge = half - 0.25
let high_edge = half + 0.25
set low_edge = "$&low_edge"
set high_edge = "$&high_edge"

* find the code and control voltage of each carrier
* The search runs are 70 ns long and read 8 cycles from 40 ns, where the
* kick has settled, and stop within 0.1 MHz. The carrier's own runs below
* take the full 100 ns. Every transient steps at most maxstep, 24 ps, and
* trapfix takes the trapezoidal rule's error, (w h)^2/12 or 3.1e-4 at
* 403 MHz, out of each frequency read here, as scripts/measure.py does for
* the figures.
* Every figure that must outlive the next analysis is kept in a shell
* variable, because a vector belongs to the plot that was current when it
* was made.
set maxstep = 24e-12
define trapfix(f, h) f*(1 + (2*3.14159265*f*h)*(2*3.14159265*f*h)/12)
set code = 3
foreach target 402e6 405e6

  * step the code from the last one until the carrier is within 4 MHz of
  * the centre frequency, or the direction would reverse
  set searching = 1
  set direction = 0
  set fprevious = 0
  set previous = $code
  while $searching gt 0
    let bit0 = $code - 2*floor($code/2)
    let bit1 = floor($code/2) - 2*floor($code/4)
    let bit2 = floor($code/4)
    alterparam c0v = $&bit0
    alterparam c1v = $&bit1
    alterparam c2v = $&bit2
    alterparam vctrl = $half
    reset
    tran $maxstep 70n 0 $maxstep
    let vd = v(tp) - v(tn)
    meas tran tfirst when vd=0 rise=1 td=40n
    meas tran tlast when vd=0 rise=9 td=40n
    let here = trapfix(8/(tlast - tfirst), $maxstep)
    echo "search: code $code at the centre"
    let step = 0
    if here lt $target - 4e6
      let step = 1
    end
    if here gt $target + 4e6
      let step = -1
    end
    let next = $code + step
    let reverse = step + $direction
    if step eq 0 or next lt 0 or next gt 7
      set fcentre = "$&here"
      set searching = 0
    else
      if reverse eq 0
        let nearer = abs(here - $target) - abs($fprevious - $target)
        if nearer gt 0
          set code = $previous
          set fcentre = $fprevious
        else
          set fcentre = "$&here"
        end
        set searching = 0
      else
        set previous = $code
        set fprevious = "$&here"
        set direction = "$&step"
        set code = "$&next"
      end
    end
  end
  echo "search: $target on code $code"

  * secant search of the control voltage inside the window; a carrier that
  * the code cannot reach stops the search at a window edge, and the next
  * code towards the carrier is tried from its centre
  set moves = 0
  set finding = 1
  while $finding gt 0
    let bit0 = $code - 2*floor($code/2)
    let bit1 = floor($code/2) - 2*floor($code/4)
    let bit2 = floor($code/4)
    alterparam c0v = $&bit0
    alterparam c1v = $&bit1
    alterparam c2v = $&bit2
    set vone = $half
    set fone = $fcentre
    let second = $half + 0.1
    if $fcentre gt $target
      let second = $half - 0.1
    end
    set vtwo = "$&second"
    set vpoint = $half
    set fpoint = $fcentre
    set pass = 0
    set searching = 1
    while $searching gt 0
      alterparam vctrl = $vtwo
      reset
      tran $maxstep 70n 0 $maxstep
      let vd = v(tp) - v(tn)
      meas tran tfirst when vd=0 rise=1 td=40n
      meas tran tlast when vd=0 rise=9 td=40n
      let ftwo = trapfix(8/(tlast - tfirst), $maxstep)
      echo "search: $target at vctrl $vtwo"
      let slope = (ftwo - $fone)/($vtwo - $vone)
      let vnext = $vtwo + ($target - ftwo)/slope
      if vnext lt $low_edge
        let vnext = $low_edge
      end
      if vnext gt $high_edge
        let vnext = $high_edge
      end
      let miss = abs(ftwo - $target)
      let count = $pass + 1
      let stuck = abs(vnext - $vtwo)
      set vpoint = $vtwo
      set fpoint = "$&ftwo"
      set vone = $vtwo
      set fone = "$&ftwo"
      set vtwo = "$&vnext"
      set pass = "$&count"
      if miss lt 0.1e6 or count gt 4 or stuck lt 1e-4
        set searching = 0
      end
    end

    * move to the next code when the carrier was out of reach
    let missed = abs($fpoint - $target)
    let step = 1
    if $fpoint gt $target
      let step = -1
    end
    let next = $code + step
    set finding = 0
    if missed gt 0.3e6 and $moves lt 2 and next ge 0 and next le 7
      set code = "$&next"
      let bit0 = $code - 2*floor($code/2)
      let bit1 = floor($code/2) - 2*floor($code/4)
      let bit2 = floor($code/4)
      alterparam c0v = $&bit0
      alterparam c1v = $&bit1
      alterparam c2v = $&bit2
      alterparam vctrl = $half
      reset
      tran $maxstep 70n 0 $maxstep
      let vd = v(tp) - v(tn)
      meas tran tfirst when vd=0 rise=1 td=40n
      meas tran tlast when vd=0 rise=9 td=40n
      let here = trapfix(8/(tlast - tfirst), $maxstep)
      set fcentre = "$&here"
      let count = $moves + 1
      set moves = "$&count"
      set finding = 1
      echo "search: $target out of reach, code $code at the centre"
    end
  end
  echo "carrier $target: code $code vctrl $vpoint"
  echo "code = $code" > pn_{$target}_point.txt
  echo "vctrl = $vpoint" >> pn_{$target}_point.txt

  * hold the tail copy's drain at the core's tail node
  * alterparam and not alter, because every reset below would undo an alter
  alterparam vctrl = $vpoint
  reset
  op
  let vtail = v(xcore.vt)
  alterparam vtail = $&vtail
  reset
  op
  let copy_gate = v(tailcopy)
  let core_gate = v(tailg)
  print copy_gate core_gate > pn_{$target}_gates.txt

  * amplitude and frequency at the carrier
  tran $maxstep 100n 0 $maxstep
  let vd = v(tp) - v(tn)
  wrdata pn_{$target}_centre.dat vd
  meas tran icore avg i(vdd) from=60n to=100n
  print icore > pn_{$target}_icore_centre.txt
  meas tran vb avg v(xcore.vb) from=60n to=100n
  print vb > pn_{$target}_vb_centre.txt
  meas tran tfirst when vd=0 rise=1 td=60n
  meas tran tlast when vd=0 rise=13 td=60n
  let fnoise = trapfix(12/(tlast - tfirst), $maxstep)
  let fdouble = 2*fnoise
  set fnoise = "$&fnoise"
  set fdouble = "$&fdouble"

  * Kvco from two more points
  let vlow = $vpoint - 0.05
  alterparam vctrl = $&vlow
  reset
  tran $maxstep 100n 0 $maxstep
  let vd = v(tp) - v(tn)
  wrdata pn_{$target}_low.dat vd
  let vhigh = $vpoint + 0.05
  alterparam vctrl = $&vhigh
  reset
  tran $maxstep 100n 0 $maxstep
  let vd = v(tp) - v(tn)
  wrdata pn_{$target}_high.dat vd

  * current pushing from a small pull on the tail gate
  alterparam vctrl = $vpoint
  alterparam push = 20n
  reset
  tran $maxstep 100n 0 $maxstep
  let vd = v(tp) - v(tn)
  wrdata pn_{$target}_push.dat vd
  meas tran icore avg i(vdd) from=60n to=100n
  print icore > pn_{$target}_icore_push.txt
  alterparam push = 0

  * Kvco of VB from a pull of about 50 mV on the source's input
  alterparam vbpull = 25n
  reset
  tran $maxstep 100n 0 $maxstep
  let vd = v(tp) - v(tn)
  wrdata pn_{$target}_vbpull.dat vd
  meas tran vb avg v(xcore.vb) from=60n to=100n
  print vb > pn_{$target}_vb_pull.txt
  alterparam vbpull = 0
  reset

  * balance-point noise of the core at f0 and at a low offset
  noise v(tp,tn) vct lin 1 $fnoise $fnoise 1
  print all > pn_{$target}_noise_f0.txt
  noise v(tp,tn) vct lin 1 100e3 100e3 1
  print all > pn_{$target}_noise_low.txt

  * tail current noise near DC and near 2 f0, device by device
  noise v(rd) vct lin 1 160e3 160e3 1
  print all > pn_{$target}_tail_low.txt
  noise v(rd) vct lin 1 $fdouble $fdouble 1
  print all > pn_{$target}_tail_2f0.txt

  * noise at the filtered varactor bias, a varactor gate and VCTRL
  noise v(xcore.vb) vct lin 1 160e3 160e3
  print onoise_spectrum > pn_{$target}_vbias.txt
  noise v(xcore.gpa) vct lin 1 160e3 160e3
  print onoise_spectrum > pn_{$target}_gpa.txt
  noise v(vc) vct lin 1 160e3 160e3
  print onoise_spectrum > pn_{$target}_vctrl.txt

  * tank loss with the tail pushed off and the varactor bias still on
  alterparam push = -5u
  reset
  noise v(tp,tn) vct lin 81 300e6 500e6
  setplot previous
  wrdata pn_{$target}_tank.dat onoise_spectrum
  ac lin 81 300e6 500e6
  let ztank = v(tp) - v(tn)
  let zreal = real(ztank)
  let zimag = imag(ztank)
  wrdata pn_{$target}_tank_z.dat zreal zimag
  alterparam push = 0
end
.endc
.end
