cal_fsm through d_cosim between kit cells

.param period=20n
vdd vdd 0 {vdd}

* Clock bursts, stopped together with PD
vclk1 clka 0 pulse(0 {vdd} 240n 100p 100p {period/2-100p} {period} 408)
vclk2 clkb clka pulse(0 {vdd} 9.1u 100p 100p {period/2-100p} {period} 145)
vclk3 clksrc clkb pulse(0 {vdd} 12.6u 100p 100p {period/2-100p} {period} 20)
rclk clksrc clkin 1k
xbclk clk clkin vdd 0 sg13g2_buf_1

* Power-on reset and power-down pulses
vrst rstsrc 0 pwl(0 0 100n 0 110n {vdd})
rrst rstsrc rstin 1k
xbrst rst_n rstin vdd 0 sg13g2_buf_1
vpd pdsrc 0 pwl(0 {vdd} 200n {vdd} 210n 0 8.5u 0 8.51u {vdd} 9.0u {vdd} 9.01u 0
+ 12.1u 0 12.11u {vdd} 12.5u {vdd} 12.51u 0)
rpd pdsrc pdin 1k
xbpd pd pdin vdd 0 sg13g2_buf_1

* Comparator results: up twice, down once, in window, up on the first later wake-up
vabove abovesrc 0 pwl(0 0 200n 0 210n {vdd} 4.6u {vdd} 4.61u 0 10.5u 0 10.51u {vdd} 12.0u {vdd} 12.01u 0)
rabove abovesrc abovein 10k
xbabove above abovein vdd 0 sg13g2_buf_1
vbelow belowsrc 0 pwl(0 0 4.6u 0 4.61u {vdd} 5.9u {vdd} 5.91u 0)
rbelow belowsrc belowin 10k
xbbelow below belowin vdd 0 sg13g2_buf_1

* Bridge the kit-cell outputs into cal_fsm, MSB first. Use one threshold
* so that no input passes through unknown, because Icarus counts both 0 to x
* and x to 1 as rising edges and would clock cal_fsm twice.
aadc [below above pd rst_n clk] [d_below d_above d_pd d_rst_n d_clk] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
afsm [d_below d_above d_pd d_rst_n d_clk] [d_cmp_en d_done d_code2 d_code1 d_code0] cal_fsm
.model cal_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm.vvp"] delay=10p
adac [d_cmp_en d_done d_code2 d_code1 d_code0] [cmp_en_d done_d code2_d code1_d code0_d] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p

* Drive the outputs and the comparator clock gate from kit cells
xbcode0 code0 code0_d vdd 0 sg13g2_buf_1
xbcode1 code1 code1_d vdd 0 sg13g2_buf_1
xbcode2 code2 code2_d vdd 0 sg13g2_buf_1
xbdone done done_d vdd 0 sg13g2_buf_1
xbcmp cmp_en cmp_en_d vdd 0 sg13g2_buf_1
xiclk clk_n clk vdd 0 sg13g2_inv_1
xgate cmp_clk clk_n cmp_en vdd 0 sg13g2_lgcp_1
ccmp cmp_clk 0 10f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
cdone done 0 5f

.control
set num_threads=1
tran 1n 13u

let errors = 0
meas tran supply find v(vdd) at=1u
let hi = 0.5 * supply
echo "cosim checks: time code done"

* Check code and done at each chosen time
compose times values 0.15u 2.7u 3.5u 4.8u 6.0u 7.3u 8.3u 9.05u 11.9u 12.8u
compose codes values 3 3 4 5 4 4 4 4 4 5
compose dones values 0 0 0 0 0 0 1 1 1 1
let n = 0
repeat 10
  let t = times[n]
  meas tran c0 find v(code0) at=$&t
  meas tran c1 find v(code1) at=$&t
  meas tran c2 find v(code2) at=$&t
  meas tran dn find v(done) at=$&t
  let got = (c0 gt hi) + 2 * (c1 gt hi) + 4 * (c2 gt hi)
  let got_done = dn gt hi
  if (got ne codes[n]) or (got_done ne dones[n])
    let errors = errors + 1
    echo "miss at $&t: code $&got done $&got_done"
  else
    echo "ok at $&t: code $&got done $&got_done"
  end
  let n = n + 1
end

* Check the comparator clock runs while calibrating and stops after each decision
meas tran run_avg avg v(cmp_clk) from=3.0u to=3.4u
meas tran stop1_avg avg v(cmp_clk) from=8.1u to=8.4u
meas tran stop2_avg avg v(cmp_clk) from=11.8u to=12.0u
meas tran stop3_avg avg v(cmp_clk) from=12.7u to=13u
if run_avg lt 0.3 * supply
  let errors = errors + 1
  echo "miss: comparator clock not running during calibration"
end
if (stop1_avg gt 0.05 * supply) or (stop2_avg gt 0.05 * supply)
  let errors = errors + 1
  echo "miss: comparator clock running after a decision"
end
if stop3_avg lt 0.3 * supply
  let errors = errors + 1
  echo "miss: comparator clock not running after the last wake-up"
end

echo "errors = $&errors"
.endc
.end
