* FARIQ switch drivers
* Hand-written. A bank switch closes for a code bit of 0.

.subckt switch_drivers VDD VSS CODE0 CODE1 CODE2 FSK0 FSK1 BANK0 BANK1 BANK2
+ FSKD0 FSKD1

* bank bits
* The lines run beside the core's park rails, whose ripple couples 20 to
* 30 fF onto them. The stronger drivers hold them within the supply rails,
* which keeps the core's input inverters within 1.32 V.
xbank0 BANK0 CODE0 VDD VSS sg13g2_inv_4
xbank1 BANK1 CODE1 VDD VSS sg13g2_inv_4
xbank2 BANK2 CODE2 VDD VSS sg13g2_inv_4

* FSK bits
xfsk0 FSKD0 FSK0 VDD VSS sg13g2_buf_4
xfsk1 FSKD1 FSK1 VDD VSS sg13g2_buf_4

.ends switch_drivers
