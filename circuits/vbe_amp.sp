* ============================================================================
* vbe_amp.sp  Chopped amplifier forcing VBEtrim across R2
* ============================================================================

.subckt vbe_amp vdda vssa ib inp fb phl phlb out outq

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* 1 uA mirrors, L=4u
XMPib   ib     ib     vdda   vdda  sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMPbn   vbn    ib     vdda   vdda  sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* long sink diode to match the long sinks
XMNbn   vbn    vbn    vssa   vssa  sg13_hv_nmos w=8u l=16u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMPcn   vcn    ib     vdda   vdda  sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* long diodes set the cascode gates
XMNcn   vcn    vcn    vssa   vssa  sg13_hv_nmos w=0.5u l=20u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMNcp   vcp    vbn    vssa   vssa  sg13_hv_nmos w=4u l=16u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMPcp   vcp    vcp    vdda   vdda  sg13_hv_pmos w=0.5u l=14u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ----------------------------------------------------------------------------
* Input chopper
* ----------------------------------------------------------------------------
* minimum switches against charge injection
XMCi1   inp    phl    ga     vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCi2   fb     phl    gb     vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCi3   inp    phlb   gb     vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCi4   fb     phlb   ga     vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
* 1 uA tail, pair in weak inversion and 16u wide for matching
XMPt    ts     ib     vdda   vdda  sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP1a   folda  ga     ts     vdda  sg13_hv_pmos w=16u l=2u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u
XMP1b   foldb  gb     ts     vdda  sg13_hv_pmos w=16u l=2u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u
* The sinks set most of the raw offset, so they are long: low gm against the
* pair and 128 um2 of gate each.
XMN3a   folda  vbn    vssa   vssa  sg13_hv_nmos w=8u l=16u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMN3b   foldb  vbn    vssa   vssa  sg13_hv_nmos w=8u l=16u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* 0.5 uA cascode branches, L=3u for output resistance
XMN4a   da     vcn    folda  vssa  sg13_hv_nmos w=2u l=3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN4b   db     vcn    foldb  vssa  sg13_hv_nmos w=2u l=3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ----------------------------------------------------------------------------
* Output chopper
* ----------------------------------------------------------------------------
* go sits near 1.3 V when hot, too low for a PMOS alone, so that side uses
* transmission gates
XMCo1   da     phlb   pa     vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCo4   db     phl    pa     vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCo2   db     phlb   go     vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCo2n  db     phl    go     vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCo3   da     phl    go     vdda  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCo3n  da     phlb   go     vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* Cascoded mirror load
* ----------------------------------------------------------------------------
* L=16u mirror under L=4u cascodes
XMP9a   pa     vcp    ma     vdda  sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP9b   go     vcp    mb     vdda  sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP8a   ma     pa     vdda   vdda  sg13_hv_pmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP8b   mb     pa     vdda   vdda  sg13_hv_pmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* dominant pole, 2.4 pF for about 250 kHz crossover
XCc     go     vssa   cap_cmim w=40u l=40u

* ----------------------------------------------------------------------------
* Output devices
* ----------------------------------------------------------------------------
* four fingers of 0.5u, copy of one
XMNo    out    go     fb     vssa  sg13_hv_nmos w=2u l=4u ng=4 as=0.435p ad=0.29p ps=4.74u pd=3.16u
* Quarter copy. Its own rppd of four R2 values keeps it off R2.
XMNq    outq   go     qs     vssa  sg13_hv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XRq1    qs     q1     vssa   rppd w=0.5u l=2540u
XRq2    q1     q2     vssa   rppd w=0.5u l=2540u
XRq3    q2     q3     vssa   rppd w=0.5u l=2540u
XRq4    q3     vssa   vssa   rppd w=0.5u l=2540u

* wire load
Cwgo    go     vssa   5f
Cwfb    fb     vssa   5f
.ends vbe_amp
