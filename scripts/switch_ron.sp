* Bank switch on-resistance at tt
* Run beside the kit's .spiceinit with PDK=ihp-sg13g2: ngspice -b switch_ron.sp
.lib cornerMOSlv.lib mos_tt
.temp 27

* Gate at 1.2 V, 10 mV across, source at ground as when the pull-downs are on
vg g 0 1.2
vd d 0 0.01
vd2 d2 0 0.01
vd3 d3 0 0.01
x40 d g 0 0 sg13_lv_nmos w=40u l=0.13u ng=10
x80 d2 g 0 0 sg13_lv_nmos w=80u l=0.13u ng=20
x160 d3 g 0 0 sg13_lv_nmos w=160u l=0.13u ng=40

.control
op
let ron40 = -0.01/i(vd)
let ron80 = -0.01/i(vd2)
let ron160 = -0.01/i(vd3)
print ron40 ron80 ron160
.endc
.end
