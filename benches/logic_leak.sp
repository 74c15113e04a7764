cal_fsm kit-cell leakage in power-down

.include build/cal_fsm_cells.spice

vdd vdd 0 {vdd}
vsense vdd vddl 0

* Hold the inputs through a source impedance, reset once at the start
vclk clksrc 0 0
rclk clksrc clk 1k
vrst rstsrc 0 pwl(0 0 100n 0 110n {vdd})
rrst rstsrc rst_n 1k
vpd pdsrc 0 {vdd}
rpd pdsrc pd 1k
vabove abovesrc 0 0
rabove abovesrc above 1k
vbelow belowsrc 0 0
rbelow belowsrc below 1k

xlogic clk rst_n pd above below code0 code1 code2 done cmp_en vddl 0 cal_fsm_cells

* Load the outputs with their drivers
ccode0 code0 0 2f
ccode1 code1 0 2f
ccode2 code2 0 2f
cdone done 0 2f
ccmp cmp_en 0 2f

.control
set num_threads=1
tran 1n 2u
meas tran isupply avg i(vsense) from=1u to=2u
meas tran vcode find v(code0) at=2u
let logic_na = 1e9 * isupply
echo "logic_na = $&logic_na"
.endc
.end
