* cal_fsm through d_cosim
* Icarus runs rtl/cal_fsm.sv. The deck defines the model cal_fsm_image
* (d_cosim, simulation="ivlng") with the path of build/cal_fsm.vvp, because
* only the deck knows the project root. Every bridge pin meets a kit cell pin.

.subckt cal_fsm_logic clk rst_n pd above below code0 code1 code2 done cmp_en VDD VSS
* bridge inputs, most significant bit first; one threshold, so that no input
* passes through unknown, which Icarus would count as a second rising edge
aadc [below above pd rst_n clk] [d_below d_above d_pd d_rst_n d_clk] cal_fsm_in
afsm [d_below d_above d_pd d_rst_n d_clk] [d_cmp_en d_done d_code2 d_code1 d_code0] cal_fsm_image
adac [d_cmp_en d_done d_code2 d_code1 d_code0] [cmp_en done code2 code1 code0] cal_fsm_out
.model cal_fsm_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model cal_fsm_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p
.ends cal_fsm_logic
