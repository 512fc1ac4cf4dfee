* ============================================================================
* sauts_analog.sp  Analog leaves of Sauts wired together
* ============================================================================

.subckt sauts_analog vdda vssa vddd vssd cal_p cal_n bs_logic
+ l_ph1 l_ph1_n l_ph1d l_ph1d_n l_ph2 l_ph2_n l_ph2d l_ph2d_n l_strobe l_strobe_n l_phh l_phh_n
+ l_phl l_phl_n l_usel3 l_usel3_n l_usel2 l_usel2_n l_usel1 l_usel1_n l_usel0 l_usel0_n l_run
+ l_run_n l_stp l_stp_n l_stn l_stn_n l_ffp l_ffp_n l_ffn l_ffn_n l_trim6 l_trim6_n l_trim5
+ l_trim5_n l_trim4 l_trim4_n l_trim3 l_trim3_n l_trim2 l_trim2_n l_trim1 l_trim1_n l_trim0
+ l_trim0_n l_test l_test_n

* ----------------------------------------------------------------------------
* Bias and reference levels
* ----------------------------------------------------------------------------
Xbias      vdda vssa ibu itrim vbe ib_chop ib_vbe ib_ota1 ib_ota2 ib_cmp ib_buf vcm_ref vb0_ref pg bias_ref
Xbuffer    vdda vssa ib_buf vcm_ref vb0_ref vcm vb0 vcm_buffer

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------
Xcore      vssa vb0 ibu u0 u1 u2 u3 e1 e2 b1 b2 r1 r3 r2t vbe cal_b cal_e dvbe_core
Xdem       vdda vssa u0 u1 u2 u3 e1 e2 b1 b2 r1 r3 usel0 usel1 usel2 usel3 usel0b usel1b usel2b usel3b
+          phh phhb dem_switch
Xchop      vdda vssa ib_chop e1 e2 phh phhb phl phlb r1 ip ipq chop_amp
* the coarse switches close on trim3b to trim6b, so trim3 to trim6 drive only their wire
Xtrim      vssa itrim vbe tap trim0 trim1 trim2 trim0b trim1b trim2b trim3b trim4b trim5b trim6b
+          trim_ladder
Xvbe       vdda vssa ib_vbe tap r2t phl phlb in inq vbe_amp

* ----------------------------------------------------------------------------
* Modulator
* ----------------------------------------------------------------------------
Xsteer     vssa vcm s1 s2 ip ipq in inq stp stpb stn stnb ffp ffpb ffn ffnb current_steer
Xota1      vdda vssa ib_ota1 vcm s1 o1 ota
Xota2      vdda vssa ib_ota2 vcm s2 o2 ota
Xsc        vdda vssa vcm s1 o1 s2 o2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db run runb sc_network
Xcompare   vdda vssa ib_cmp vcm o2 strobeb bs bsb comparator
Xdown      vddd vssd bs bs_logic level_down

* ----------------------------------------------------------------------------
* Test transistor
* ----------------------------------------------------------------------------
Xtest      vdda vssa test testb cal_p cal_n cal_b cal_e test_switch

* ----------------------------------------------------------------------------
* Level shifters from the logic
* ----------------------------------------------------------------------------
* phh and usel0 enter crossed, so the safe state of an unpowered logic domain
* (out low) is the reset state: phh high and one unit on Q1.
Xup_ph1       vdda vssa l_ph1       l_ph1_n     ph1      ph1b     level_up
Xup_ph1d      vdda vssa l_ph1d      l_ph1d_n    ph1d     ph1db    level_up
Xup_ph2       vdda vssa l_ph2       l_ph2_n     ph2      ph2b     level_up
Xup_ph2d      vdda vssa l_ph2d      l_ph2d_n    ph2d     ph2db    level_up
Xup_strobe    vdda vssa l_strobe    l_strobe_n  strobe   strobeb  level_up
Xup_phh       vdda vssa l_phh_n     l_phh       phhb     phh      level_up
Xup_phl       vdda vssa l_phl       l_phl_n     phl      phlb     level_up
Xup_usel3     vdda vssa l_usel3     l_usel3_n   usel3    usel3b   level_up
Xup_usel2     vdda vssa l_usel2     l_usel2_n   usel2    usel2b   level_up
Xup_usel1     vdda vssa l_usel1     l_usel1_n   usel1    usel1b   level_up
Xup_usel0     vdda vssa l_usel0_n   l_usel0     usel0b   usel0    level_up
Xup_run       vdda vssa l_run       l_run_n     run      runb     level_up
Xup_stp       vdda vssa l_stp       l_stp_n     stp      stpb     level_up
Xup_stn       vdda vssa l_stn       l_stn_n     stn      stnb     level_up
Xup_ffp       vdda vssa l_ffp       l_ffp_n     ffp      ffpb     level_up
Xup_ffn       vdda vssa l_ffn       l_ffn_n     ffn      ffnb     level_up
Xup_test      vdda vssa l_test      l_test_n    test     testb    level_up

* TRIM changes only at START, so static shifters serve
Xup_trim6     vdda vssa l_trim6     l_trim6_n   trim6    trim6b   level_static
Xup_trim5     vdda vssa l_trim5     l_trim5_n   trim5    trim5b   level_static
Xup_trim4     vdda vssa l_trim4     l_trim4_n   trim4    trim4b   level_static
Xup_trim3     vdda vssa l_trim3     l_trim3_n   trim3    trim3b   level_static
Xup_trim2     vdda vssa l_trim2     l_trim2_n   trim2    trim2b   level_static
Xup_trim1     vdda vssa l_trim1     l_trim1_n   trim1    trim1b   level_static
Xup_trim0     vdda vssa l_trim0     l_trim0_n   trim0    trim0b   level_static

.ends sauts_analog
