* Core test fixture
* The core with its bias, coil and PPF, driven as in the macro. The deck
* supplies vdd, pd, vc and the code and FSK bits c0 c1 c2 k0 k1 as logic
* levels through their own source impedances.

* blocks from build/; signoff replaces those that a configuration lists
.include build/bias.spice
.include build/vco_core.spice
.include build/ppf.spice
.include netlist/switch_drivers.spice

xpdbuf pdi pd vdd 0 sg13g2_buf_2
xbias vdd 0 pdi tailg varp varn byp bias
xcore vdd 0 tp tn tailg vc pdi bank0 bank1 bank2 fskd0 fskd1 varp varn byp vco_core
xcoil tp tn coil
xppf tp tn ip in qp qn 0 ppf

* switch drivers of the macro
xdrivers vdd 0 c0 c1 c2 k0 k1 bank0 bank1 bank2 fskd0 fskd1 switch_drivers

* PPF taps, each loaded as the specification states
cip ip 0 38f
cin in 0 38f
cqp qp 0 38f
cqn qn 0 38f
