* ============================================================================
* bias_ref.sp  Self-biased PTAT reference, bias currents and levels
* ============================================================================

.subckt bias_ref vdda vssa ibu itrim iq3 ib_chop ib_vbe ib_ota1 ib_ota2 ib_cmp
+ ib_buf vcm_ref vb0_ref pg

* ----------------------------------------------------------------------------
* PTAT core
* ----------------------------------------------------------------------------
* dVBE(ln 8)/R_B, 0.5 uA at 25 C. The NMOS pair forces both emitter stacks to
* one voltage. The diode NMOS sits on the 1x side and the diode PMOS on the 8x
* side, which keeps the loop gain below one at the operating point.

* mirror, long for matching
XP1   x1   pb   vdda vdda sg13_hv_pmos w=2u  l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XP2   x2   pb   vdda vdda sg13_hv_pmos w=2u  l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* cascodes with the well on the source
XPC1  gn   pc   x1   x1   sg13_hv_pmos w=2u  l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XPC2  pb   pc   x2   x2   sg13_hv_pmos w=2u  l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* level-forcing pair, long against the drain swing of XN2
XN1   gn   gn   na   vssa sg13_hv_nmos w=4u  l=16u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XN2   pb   gn   nb   vssa sg13_hv_nmos w=4u  l=16u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* 1:8 pair. Self-heating is off in every bipolar of this cell, because the
* card's self-heating stalls the solver at zero current. By the card's thermal
* resistance, QA runs about 4 mK and QB under 1 mK above the die.
* Unit instances here (two of Nx=1 and eight of Nx=2) stopped three of five
* conversions on the solver at QA, so the pair stays one instance each.
XQA   na   na   vssa vssa npn13G2 Nx=1 selft=0
XQB   nb   nb   ne   vssa npn13G2 Nx=8 selft=0

* R_B, four units of the core resistor size
XRB1  ne   rb1  vssa rppd w=2.6u l=270u
XRB2  rb1  rb2  vssa rppd w=2.6u l=270u
XRB3  rb2  rb3  vssa rppd w=2.6u l=270u
XRB4  rb3  vssa vssa rppd w=2.6u l=270u

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------

* weak diode leaves about 0.35 V across the mirror devices
XPCB  pc   pc   vdda vdda sg13_hv_pmos w=1u   l=8u  ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XNCB  pc   nd   vssa vssa sg13_hv_nmos w=2u   l=8u  ng=1 as=0.58p  ad=0.58p  ps=4.58u pd=4.58u

* ----------------------------------------------------------------------------
* Sourced outputs
* ----------------------------------------------------------------------------

* ibu, 0.5 uA
XP3   x3   pb   vdda vdda sg13_hv_pmos w=2u  l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XPC3  ibu  pc   x3   x3   sg13_hv_pmos w=2u  l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* itrim, 0.5 uA
XP4   x4   pb   vdda vdda sg13_hv_pmos w=2u  l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XPC4  itrim pc  x4   x4   sg13_hv_pmos w=2u  l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* iq3, 1.5 uA into vbe beside I_TRIM, so Q3's four units run at 0.5 uA each
XP8   x8   pb   vdda vdda sg13_hv_pmos w=6u  l=8u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
XPC8  iq3  pc   x8   x8   sg13_hv_pmos w=6u  l=2u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u

* level string, 1 uA
XP5   x5   pb   vdda vdda sg13_hv_pmos w=4u  l=8u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XPC5  vb0_ref pc x5  x5   sg13_hv_pmos w=4u  l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* NMOS reference branch, 0.5 uA
XP6   x6   pb   vdda vdda sg13_hv_pmos w=2u  l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XPC6  nd   pc   x6   x6   sg13_hv_pmos w=2u  l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XND   nd   nd   vssa vssa sg13_hv_nmos w=2u  l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ----------------------------------------------------------------------------
* Sunk outputs, 1 uA each
* ----------------------------------------------------------------------------

XNS1  ib_chop nd vssa vssa sg13_hv_nmos w=4u l=8u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XNS2  ib_vbe  nd vssa vssa sg13_hv_nmos w=4u l=8u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XNS3  ib_ota1 nd vssa vssa sg13_hv_nmos w=4u l=8u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XNS4  ib_ota2 nd vssa vssa sg13_hv_nmos w=4u l=8u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XNS5  ib_cmp  nd vssa vssa sg13_hv_nmos w=4u l=8u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XNS6  ib_buf  nd vssa vssa sg13_hv_nmos w=4u l=8u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ----------------------------------------------------------------------------
* Level string
* ----------------------------------------------------------------------------
* vcm_ref is VBE plus a PTAT drop, close to flat. The span to vb0_ref is the
* PTAT drop over R_SH, clamped by QD when hot, which keeps it in 0.4 to 0.6 V.

* R_SH, 4 x 138 kOhm
XRS1  vb0_ref rs1  vssa rppd w=0.5u l=265u
XRS2  rs1  rs2  vssa rppd w=0.5u l=265u
XRS3  rs2  rs3  vssa rppd w=0.5u l=265u
XRS4  rs3  vcm_ref vssa rppd w=0.5u l=265u
* QD and QS run at most 7 mK above the die, self-heating off as in QA
XQD   vb0_ref vb0_ref vcm_ref vssa npn13G2 Nx=1 selft=0

* lower drop, 4 x 138 kOhm
XRL1  vcm_ref rl1 vssa rppd w=0.5u l=265u
XRL2  rl1  rl2  vssa rppd w=0.5u l=265u
XRL3  rl2  rl3  vssa rppd w=0.5u l=265u
XRL4  rl3  vq   vssa rppd w=0.5u l=265u
XQS   vq   vq   vssa vssa npn13G2 Nx=1 selft=0

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* XMSP holds s high while the core is off, and XMST and XMSC then pull the
* mirror and cascode gates down until the core current, seen as a copy in the
* nd branch, pulls s low. Sensing gn failed at ss and -40 C on a 1 ms ramp:
* gn sits near its running level with only 100 pA in the core. The cascode bias
* hangs on the core itself, so it needs its own kick. XMSP is a weak, always-on
* pull-up of about 0.1 uA: a zero-current latch here powered up in the wrong
* state during a 1 ms ramp at 125 C and never released the core.

XMSP  s    vssa vdda vdda sg13_hv_pmos w=0.3u l=80u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* XMSP's channel charges through s on a fast ramp and pulled it to -0.41 V
XCS   s    vdda cap_cmim w=10u l=10u
XMSI1 sb   s    vdda vdda sg13_hv_pmos w=0.3u l=1u  ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMSI2 sb   s    vssa vssa sg13_hv_nmos w=0.3u l=1u  ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMSN  s    nd   vssa vssa sg13_hv_nmos w=1u   l=1u  ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XMST  pb   s    vssa vssa sg13_hv_nmos w=1u   l=1u  ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XMSC  pc   s    vssa vssa sg13_hv_nmos w=1u   l=1u  ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* ----------------------------------------------------------------------------
* Power good
* ----------------------------------------------------------------------------
* A 0.125 uA mirror copy against XMD, whose gate is vcm_ref. The trip point
* rests on the NMOS threshold, so it is loose across corners.

XP7   pe   pb   vdda vdda sg13_hv_pmos w=0.5u l=8u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPU  pe   sb   vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMD   pe   vcm_ref vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMPG1 pg   pe   vdda vdda sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XMPG2 pg   pe   vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
* Local nets a few fF by length. The mirror gates pb, pc and nd run along the
* output copies, and the outputs leave the cell as long bias lines across the
* macro, about 0.1 fF/um.

* core
Cwx1    x1      vssa 2f
Cwx2    x2      vssa 2f
Cwgn    gn      vssa 5f
Cwna    na      vssa 3f
Cwnb    nb      vssa 3f
Cwne    ne      vssa 5f
Cwrb1   rb1     vssa 2f
Cwrb2   rb2     vssa 2f
Cwrb3   rb3     vssa 2f
* mirror gate lines
Cwpb    pb      vssa 10f
Cwpc    pc      vssa 10f
Cwnd    nd      vssa 10f
* copies
Cwx3    x3      vssa 1f
Cwx4    x4      vssa 1f
Cwx8    x8      vssa 1f
Cwx5    x5      vssa 1f
Cwx6    x6      vssa 1f
Cwpe    pe      vssa 2f
* level string
Cwrs1   rs1     vssa 2f
Cwrs2   rs2     vssa 2f
Cwrs3   rs3     vssa 2f
Cwrl1   rl1     vssa 2f
Cwrl2   rl2     vssa 2f
Cwrl3   rl3     vssa 2f
Cwvq    vq      vssa 2f
* start-up
Cws     s       vssa 2f
Cwsb    sb      vssa 2f
* bias lines to the other blocks
Cwibu   ibu     vssa 40f
Cwitrim itrim   vssa 40f
Cwiq3   iq3     vssa 40f
Cwchop  ib_chop vssa 30f
Cwvbe   ib_vbe  vssa 30f
Cwota1  ib_ota1 vssa 30f
Cwota2  ib_ota2 vssa 30f
Cwcmp   ib_cmp  vssa 30f
Cwbuf   ib_buf  vssa 20f
Cwvcm   vcm_ref vssa 20f
Cwvb0   vb0_ref vssa 20f
Cwpg    pg      vssa 30f

.ends bias_ref
