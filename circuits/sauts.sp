* ============================================================================
* sauts.sp  Sauts macro: analog leaves and synthesised logic
* ============================================================================

.subckt sauts vdda vssa vddd vssd clk rst_n start trim_in6 trim_in5 trim_in4 trim_in3 trim_in2
+ trim_in1 trim_in0 test_in cal_p cal_n temp15 temp14 temp13 temp12 temp11 temp10 temp9 temp8 temp7
+ temp6 temp5 temp4 temp3 temp2 temp1 temp0 done bs

Xanalog vdda vssa vddd vssd cal_p cal_n bs_logic l_ph1 l_ph1_n l_ph1d l_ph1d_n l_ph2 l_ph2_n l_ph2d
+ l_ph2d_n l_strobe l_strobe_n l_phh l_phh_n l_phl l_phl_n l_usel3 l_usel3_n l_usel2 l_usel2_n
+ l_usel1 l_usel1_n l_usel0 l_usel0_n l_run l_run_n l_stp l_stp_n l_stn l_stn_n l_ffp l_ffp_n l_ffn
+ l_ffn_n l_trim6 l_trim6_n l_trim5 l_trim5_n l_trim4 l_trim4_n l_trim3 l_trim3_n l_trim2 l_trim2_n
+ l_trim1 l_trim1_n l_trim0 l_trim0_n l_test l_test_n sauts_analog

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* sauts_logic_gates is synthesised from rtl/ by sauts.gates at every build. CLK
* is an event port and never enters the analog domain.
Ainputs [rst_n start trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 test_in
+ bs_logic]
+ [d_rst_n d_start d_trim_in6 d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0
+ d_test_in d_bs_logic]
+ logic_input
Xlogic clk d_rst_n d_start d_trim_in6 d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1
+ d_trim_in0 d_test_in d_bs_logic d_ph1 d_ph1d d_ph2 d_ph2d d_strobe d_phh d_phl d_usel3 d_usel2
+ d_usel1 d_usel0 d_run d_stp d_stn d_ffp d_ffn d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1
+ d_trim0 d_test d_ph1_n d_ph1d_n d_ph2_n d_ph2d_n d_strobe_n d_phh_n d_phl_n d_usel_n3 d_usel_n2
+ d_usel_n1 d_usel_n0 d_run_n d_stp_n d_stn_n d_ffp_n d_ffn_n d_trim_n6 d_trim_n5 d_trim_n4
+ d_trim_n3 d_trim_n2 d_trim_n1 d_trim_n0 d_test_n d_temp15 d_temp14 d_temp13 d_temp12 d_temp11
+ d_temp10 d_temp9 d_temp8 d_temp7 d_temp6 d_temp5 d_temp4 d_temp3 d_temp2 d_temp1 d_temp0 d_done
+ d_bs sauts_logic_gates

* ----------------------------------------------------------------------------
* Logic outputs
* ----------------------------------------------------------------------------
* Each control leaves the logic with both polarities, from a buffer cell of
* about 1 kOhm.
Adrive
+ [d_ph1 d_ph1_n d_ph1d d_ph1d_n d_ph2 d_ph2_n d_ph2d d_ph2d_n d_strobe d_strobe_n d_phh d_phh_n
+ d_phl d_phl_n d_usel3 d_usel_n3 d_usel2 d_usel_n2 d_usel1 d_usel_n1 d_usel0 d_usel_n0 d_run
+ d_run_n d_stp d_stp_n d_stn d_stn_n d_ffp d_ffp_n d_ffn d_ffn_n d_trim6 d_trim_n6 d_trim5
+ d_trim_n5 d_trim4 d_trim_n4 d_trim3 d_trim_n3 d_trim2 d_trim_n2 d_trim1 d_trim_n1 d_trim0
+ d_trim_n0 d_test d_test_n]
+ [p_ph1 p_ph1_n p_ph1d p_ph1d_n p_ph2 p_ph2_n p_ph2d p_ph2d_n p_strobe p_strobe_n p_phh p_phh_n
+ p_phl p_phl_n p_usel3 p_usel3_n p_usel2 p_usel2_n p_usel1 p_usel1_n p_usel0 p_usel0_n p_run
+ p_run_n p_stp p_stp_n p_stn p_stn_n p_ffp p_ffp_n p_ffn p_ffn_n p_trim6 p_trim6_n p_trim5
+ p_trim5_n p_trim4 p_trim4_n p_trim3 p_trim3_n p_trim2 p_trim2_n p_trim1 p_trim1_n p_trim0
+ p_trim0_n p_test p_test_n]
+ logic_output
Xr_ph1        p_ph1        l_ph1        vssd rppd w=0.5u l=1.5u
Xr_ph1_n      p_ph1_n      l_ph1_n      vssd rppd w=0.5u l=1.5u
Xr_ph1d       p_ph1d       l_ph1d       vssd rppd w=0.5u l=1.5u
Xr_ph1d_n     p_ph1d_n     l_ph1d_n     vssd rppd w=0.5u l=1.5u
Xr_ph2        p_ph2        l_ph2        vssd rppd w=0.5u l=1.5u
Xr_ph2_n      p_ph2_n      l_ph2_n      vssd rppd w=0.5u l=1.5u
Xr_ph2d       p_ph2d       l_ph2d       vssd rppd w=0.5u l=1.5u
Xr_ph2d_n     p_ph2d_n     l_ph2d_n     vssd rppd w=0.5u l=1.5u
Xr_strobe     p_strobe     l_strobe     vssd rppd w=0.5u l=1.5u
Xr_strobe_n   p_strobe_n   l_strobe_n   vssd rppd w=0.5u l=1.5u
Xr_phh        p_phh        l_phh        vssd rppd w=0.5u l=1.5u
Xr_phh_n      p_phh_n      l_phh_n      vssd rppd w=0.5u l=1.5u
Xr_phl        p_phl        l_phl        vssd rppd w=0.5u l=1.5u
Xr_phl_n      p_phl_n      l_phl_n      vssd rppd w=0.5u l=1.5u
Xr_usel3      p_usel3      l_usel3      vssd rppd w=0.5u l=1.5u
Xr_usel3_n    p_usel3_n    l_usel3_n    vssd rppd w=0.5u l=1.5u
Xr_usel2      p_usel2      l_usel2      vssd rppd w=0.5u l=1.5u
Xr_usel2_n    p_usel2_n    l_usel2_n    vssd rppd w=0.5u l=1.5u
Xr_usel1      p_usel1      l_usel1      vssd rppd w=0.5u l=1.5u
Xr_usel1_n    p_usel1_n    l_usel1_n    vssd rppd w=0.5u l=1.5u
Xr_usel0      p_usel0      l_usel0      vssd rppd w=0.5u l=1.5u
Xr_usel0_n    p_usel0_n    l_usel0_n    vssd rppd w=0.5u l=1.5u
Xr_run        p_run        l_run        vssd rppd w=0.5u l=1.5u
Xr_run_n      p_run_n      l_run_n      vssd rppd w=0.5u l=1.5u
Xr_stp        p_stp        l_stp        vssd rppd w=0.5u l=1.5u
Xr_stp_n      p_stp_n      l_stp_n      vssd rppd w=0.5u l=1.5u
Xr_stn        p_stn        l_stn        vssd rppd w=0.5u l=1.5u
Xr_stn_n      p_stn_n      l_stn_n      vssd rppd w=0.5u l=1.5u
Xr_ffp        p_ffp        l_ffp        vssd rppd w=0.5u l=1.5u
Xr_ffp_n      p_ffp_n      l_ffp_n      vssd rppd w=0.5u l=1.5u
Xr_ffn        p_ffn        l_ffn        vssd rppd w=0.5u l=1.5u
Xr_ffn_n      p_ffn_n      l_ffn_n      vssd rppd w=0.5u l=1.5u
Xr_trim6      p_trim6      l_trim6      vssd rppd w=0.5u l=1.5u
Xr_trim6_n    p_trim6_n    l_trim6_n    vssd rppd w=0.5u l=1.5u
Xr_trim5      p_trim5      l_trim5      vssd rppd w=0.5u l=1.5u
Xr_trim5_n    p_trim5_n    l_trim5_n    vssd rppd w=0.5u l=1.5u
Xr_trim4      p_trim4      l_trim4      vssd rppd w=0.5u l=1.5u
Xr_trim4_n    p_trim4_n    l_trim4_n    vssd rppd w=0.5u l=1.5u
Xr_trim3      p_trim3      l_trim3      vssd rppd w=0.5u l=1.5u
Xr_trim3_n    p_trim3_n    l_trim3_n    vssd rppd w=0.5u l=1.5u
Xr_trim2      p_trim2      l_trim2      vssd rppd w=0.5u l=1.5u
Xr_trim2_n    p_trim2_n    l_trim2_n    vssd rppd w=0.5u l=1.5u
Xr_trim1      p_trim1      l_trim1      vssd rppd w=0.5u l=1.5u
Xr_trim1_n    p_trim1_n    l_trim1_n    vssd rppd w=0.5u l=1.5u
Xr_trim0      p_trim0      l_trim0      vssd rppd w=0.5u l=1.5u
Xr_trim0_n    p_trim0_n    l_trim0_n    vssd rppd w=0.5u l=1.5u
Xr_test       p_test       l_test       vssd rppd w=0.5u l=1.5u
Xr_test_n     p_test_n     l_test_n     vssd rppd w=0.5u l=1.5u

Aports
+ [d_done d_bs d_temp15 d_temp14 d_temp13 d_temp12 d_temp11 d_temp10 d_temp9 d_temp8 d_temp7 d_temp6
+ d_temp5 d_temp4 d_temp3 d_temp2 d_temp1 d_temp0]
+ [done bs temp15 temp14 temp13 temp12 temp11 temp10 temp9 temp8 temp7 temp6 temp5 temp4 temp3 temp2
+ temp1 temp0]
+ logic_output

.model logic_input adc_bridge(in_low={0.45*vdd_logic} in_high={0.55*vdd_logic} rise_delay=0.1n
+ fall_delay=0.1n)
* 0.3 ns edges, as a logic buffer's into a shifter input and its wire
.model logic_output dac_bridge(out_low=0 out_high={vdd_logic} t_rise=0.3n t_fall=0.3n)

.ends sauts
