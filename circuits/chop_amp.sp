* ============================================================================
* chop_amp.sp  Nested-chopper amplifier of the dVBE/R1 source
* ============================================================================

.subckt chop_amp vdda vssa ib inp inn phh phhb phl phlb out ip ipq

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* 1 uA mirrors, L=4u
XMPib   ib     ib     vdda   vdda  sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMPbn   vbn    ib     vdda   vdda  sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNbn   vbn    vbn    vssa   vssa  sg13_hv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMPcn   vcn    ib     vdda   vdda  sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* long diode puts the cascode gates near 1.3 V
XMNcn   vcn    vcn    vssa   vssa  sg13_hv_nmos w=0.5u l=20u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* Input chopper, phl
* ----------------------------------------------------------------------------
* minimum switches against charge injection
XMCi1   inp    phl    ga     vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCi2   inn    phl    gb     vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCi3   inp    phlb   gb     vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCi4   inn    phlb   ga     vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* Stage 1, folded cascode
* ----------------------------------------------------------------------------
* 1 uA tail, pair in weak inversion
XMPt1   ts1    ib     vdda   vdda  sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 16u wide for matching, sigma 1.1 mV
XMP1a   folda  ga     ts1    vdda  sg13_hv_pmos w=16u l=2u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u
XMP1b   foldb  gb     ts1    vdda  sg13_hv_pmos w=16u l=2u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u
* Folding sinks take their gate from the stage 2 tail. This closes the
* common-mode loop of the stage 1 outputs without a separate CMFB amplifier.
* They set most of the raw offset, so they are long and narrow: low gm
* against the pair and 64 um2 of gate, sigma 0.8 mV at the input.
XMN3a   folda  t2     vssa   vssa  sg13_hv_nmos w=4u l=16u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMN3b   foldb  t2     vssa   vssa  sg13_hv_nmos w=4u l=16u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* 0.5 uA cascode branches
XMN4a   oa     vcn    folda  vssa  sg13_hv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN4b   ob     vcn    foldb  vssa  sg13_hv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* long loads, sigma 0.4 mV at the input
XMP5a   oa     ib     vdda   vdda  sg13_hv_pmos w=4u l=16u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP5b   ob     ib     vdda   vdda  sg13_hv_pmos w=4u l=16u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ----------------------------------------------------------------------------
* Middle chopper, phh
* ----------------------------------------------------------------------------
* PMOS, the stage 1 outputs sit near 1.7 V
XMCh1   oa     phhb   g2b    vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCh2   ob     phhb   g2a    vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCh3   oa     phh    g2a    vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCh4   ob     phh    g2b    vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* Stage 2, differential pair
* ----------------------------------------------------------------------------
* 1 uA tail
XMN6    t2     vbn    vssa   vssa  sg13_hv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN7a   da     g2a    t2     vssa  sg13_hv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN7b   db     g2b    t2     vssa  sg13_hv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ----------------------------------------------------------------------------
* Load chopper, phl
* ----------------------------------------------------------------------------
* PMOS, the mirror nodes sit near 2.3 V
XMCl1   da     phlb   md     vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCl2   db     phlb   mo     vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCl3   da     phl    mo     vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCl4   db     phl    md     vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* Stage 3, mirror load
* ----------------------------------------------------------------------------
* L=4u for gain
XMP8a   md     md     vdda   vdda  sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP8b   mo     md     vdda   vdda  sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
* The inverting input of stage 2 moves with phl, so the Miller capacitor is
* moved to it on the gate side, where both gates sit at one voltage. The second
* capacitor loads the other gate, so both stage 1 outputs are integrated.
* Switching the plates on the mo side instead steps mo - md onto the gates at
* every phl edge, about 80 nV*s of error each.
* 2.4 pF each, about 90 kHz loop crossover
XCm     mo     nm     cap_cmim w=40u l=40u
XCg     ng     vssa   cap_cmim w=40u l=40u
XMCm1   nm     phlb   g2b    vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCm2   ng     phlb   g2a    vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCm3   nm     phl    g2a    vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCm4   ng     phl    g2b    vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* Output devices
* ----------------------------------------------------------------------------
* L=10u keeps gm*R1 low. 8u wide puts XMNo near weak inversion, so its VDSAT
* leaves room for the cascode below it. The copy has a quarter of the width.
XMNo    out    mo     so     vssa  sg13_hv_nmos w=8u l=10u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMNq    vdda   mo     sq     vssa  sg13_hv_nmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* Common-gate PMOS, each in its own well on its source. The steering node
* steps by tens of mV at every entry into integrator 1, and these hold the
* sources of XMNo and XMNq still, so I_PTAT leaves through a drain.
XMPo    ip     vcg    so     so    sg13_hv_pmos w=16u l=2u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
XMPq    ipq    vcg    sq     sq    sg13_hv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* Cascode gate, ib into rppd, 0.75 V at tt. The PTAT drop rises with
* temperature about as fast as the steering level does while the VSG falls,
* which keeps both output devices saturated from -40 to 125 C. ib is dVBE over
* rppd, so the drop does not follow the resistor corner.
XMPcg   vcg    ib     vdda   vdda  sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XRcg1   vcg    rcg1   vssa   rppd w=0.5u l=340u
XRcg2   rcg1   rcg2   vssa   rppd w=0.5u l=340u
XRcg3   rcg2   rcg3   vssa   rppd w=0.5u l=340u
XRcg4   rcg3   vssa   vssa   rppd w=0.5u l=340u

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cwmo    mo     vssa   5f
Cwga    ga     vssa   3f
Cwgb    gb     vssa   3f
Cwvbn   vbn    vssa   2f
Cwvcn   vcn    vssa   3f
Cwts1   ts1    vssa   3f
Cwfa    folda  vssa   3f
Cwfb    foldb  vssa   3f
Cwoa    oa     vssa   2f
Cwob    ob     vssa   2f
Cwg2a   g2a    vssa   3f
Cwg2b   g2b    vssa   3f
Cwt2    t2     vssa   3f
Cwda    da     vssa   2f
Cwdb    db     vssa   2f
Cwmd    md     vssa   2f
Cwnm    nm     vssa   2f
Cwng    ng     vssa   2f
Cwso    so     vssa   2f
Cwsq    sq     vssa   2f
Cwvcg   vcg    vssa   4f
Cwrcg1  rcg1   vssa   1f
Cwrcg2  rcg2   vssa   1f
Cwrcg3  rcg3   vssa   1f
.ends chop_amp
