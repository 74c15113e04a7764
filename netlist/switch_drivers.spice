* FARIQ switch drivers
* Hand-written. A bank switch closes for a code bit of 0.

.subckt switch_drivers VDD VSS CODE0 CODE1 CODE2 FSK0 FSK1 BANK0 BANK1 BANK2
+ FSKD0 FSKD1

* bank bits, bit 2 with twice the drive for its larger switch
xbank0 BANK0 CODE0 VDD VSS sg13g2_inv_1
xbank1 BANK1 CODE1 VDD VSS sg13g2_inv_1
xbank2 BANK2 CODE2 VDD VSS sg13g2_inv_2

* FSK bits
xfsk0 FSKD0 FSK0 VDD VSS sg13g2_buf_1
xfsk1 FSKD1 FSK1 VDD VSS sg13g2_buf_1

.ends switch_drivers
