Terminal voltages of the core's devices in steady oscillation
* Codes 0 and 7, FSK 00 and 11, and VCTRL at 0, at both window edges and at
* VDD. Each case writes every node of the run for scripts/stress_figures.py,
* which takes the largest voltage between two terminals of any MOS device of
* the core.

.include netlist/coil.spice
.include benches/core_fixture.inc
.param vctrl=0 cv=0 kv=0
.csparam supply={vdd}

vdd vdd 0 {vdd}
vpd pd 0 0

* control voltage through the loop filter's source impedance
vct vct 0 {vctrl}
rct vct vc 10k
cct vc 0 100p

* all code bits equal, both FSK bits equal
vc c 0 {cv*vdd}
rc0 c c0 1k
rc1 c c1 1k
rc2 c c2 1k
vk k 0 {kv*vdd}
rk0 k k0 1k
rk1 k k1 1k

* kick across the tank, near the final amplitude
ikick tn tp pwl(0 0 0.1n 30m 0.2n 0)

* KLU factors the matrix about seven times faster than Sparse 1.3, with the
* same time points (doc/design_notes.rst, "CI run times cut")
.option klu
.option method=trap
.control
set filetype=binary
let quarter = supply/4
let points = vector(4)
let points[1] = quarter
let points[2] = 3*quarter
let points[3] = supply

* keep only the 12 cycles from 40 ns, after the kick has settled
let case = 0
foreach code 0 1
  foreach fsk 0 1
    let index = 0
    while index lt 4
      let vpoint = points[index]
      alterparam cv = $code
      alterparam kv = $fsk
      alterparam vctrl = $&vpoint
      reset
      tran 20p 70n 40n 20p
      let codevalue = 7*$code
      let fskvalue = 3*$fsk
      echo "stress: case $&case code $&codevalue fsk $&fskvalue vctrl $&vpoint"
      write stress_case{$&case}.raw
      echo "code = $&codevalue" > stress_case{$&case}.txt
      echo "fsk = $&fskvalue" >> stress_case{$&case}.txt
      echo "vctrl = $&vpoint" >> stress_case{$&case}.txt
      let case = case + 1
      let index = index + 1
    end
  end
end
.endc
.end
