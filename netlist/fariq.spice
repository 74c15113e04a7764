* FARIQ top level
* Hand-written. The switch drivers are the subcircuit switch_drivers from
* netlist/switch_drivers.spice, and the calibration logic is the subcircuit
* cal_fsm_logic from netlist/cal_fsm_cosim.spice (Icarus through d_cosim).
* make writes the copy
* build/fariq_mapped.spice with the Yosys-mapped kit cells in its place.

.subckt fariq VDD VSS PD VCTRL FSK0 FSK1 CAL_CLK OUT_IP OUT_IN OUT_QP OUT_QN
+ CODE0 CODE1 CODE2 DONE TP TN

* power-down and reset
xpdbuf PDI PD VDD VSS sg13g2_buf_2
xpor VDD VSS RSTB por
xrstbuf RSTN RSTB VDD VSS sg13g2_buf_1

* core, bias and quadrature filter
xbias VDD VSS PDI TAILG VARP VARN BYP bias
xcore VDD VSS TP TN TAILG VCTRL PDI BANK0 BANK1 BANK2 FSKD0 FSKD1 VARP VARN BYP vco_core
xppf TP TN OUT_IP OUT_IN OUT_QP OUT_QN VSS ppf
xcoil TP TN coil

* bank and FSK switch drivers
xdrivers VDD VSS CODEI0 CODEI1 CODEI2 FSK0 FSK1 BANK0 BANK1 BANK2 FSKD0 FSKD1
+ switch_drivers

* window and comparators
xwin VDD VSS PDI VH VL window_ref
xsan VDD VSS CMPCLK VCTRL VH ABOVE strongarm_n
xsap VDD VSS CMPCLK VL VCTRL BELOW strongarm_p
xabove ABOVED ABOVE VDD VSS sg13g2_buf_1
xbelow BELOWD BELOW VDD VSS sg13g2_buf_1

* calibration clock and comparator clock gate
xclkbuf CLKI CAL_CLK VDD VSS sg13g2_buf_2
xclkinv CLKB CLKI VDD VSS sg13g2_inv_1
xclkgate CMPCLK CLKB CMPEN VDD VSS sg13g2_lgcp_1

* calibration logic
xfsm CLKI RSTN PDI ABOVED BELOWD CODEI0 CODEI1 CODEI2 DONEI CMPEN VDD VSS cal_fsm_logic

* output drivers
xcode0 CODE0 CODEI0 VDD VSS sg13g2_buf_2
xcode1 CODE1 CODEI1 VDD VSS sg13g2_buf_2
xcode2 CODE2 CODEI2 VDD VSS sg13g2_buf_2
xdone DONE DONEI VDD VSS sg13g2_buf_2
.ends fariq
