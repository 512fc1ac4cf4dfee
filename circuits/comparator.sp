* ============================================================================
* comparator.sp  Clocked comparator with preamplifier and SR latch
* ============================================================================

.subckt comparator vdda vssa ib inp inn clkb bs bsb

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* 1 uA reference, L=4u for matching
XMP0   ib    ib    vdda  vdda  sg13_hv_pmos w=4u  l=4u   as=1.16p ad=1.16p ps=8.58u  pd=8.58u
* 1 uA tail
XMPT   tail  ib    vdda  vdda  sg13_hv_pmos w=4u  l=4u   as=1.16p ad=1.16p ps=8.58u  pd=8.58u

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* Wide pair in weak inversion for gm. It keeps the latch's kickback off o2
* and VCM.
XMPA   pa    inp   tail  tail  sg13_hv_pmos w=10u l=1u   as=2.9p  ad=2.9p  ps=20.58u pd=20.58u
XMPB   pb    inn   tail  tail  sg13_hv_pmos w=10u l=1u   as=2.9p  ad=2.9p  ps=20.58u pd=20.58u
* Long diode loads in strong inversion: a gain of about 9, no positive
* feedback, and pa, pb near 1.3 V so the latch inputs are well on. A cross
* pair here once made the preamplifier snap between strobes.
XMNA   pa    pa    vssa  vssa  sg13_hv_nmos w=1u  l=20u  as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMNB   pb    pb    vssa  vssa  sg13_hv_nmos w=1u  l=20u  as=0.29p ad=0.29p ps=2.58u  pd=2.58u

* ----------------------------------------------------------------------------
* Regenerative latch, PMOS StrongARM on pa and pb
* ----------------------------------------------------------------------------
* It decides within about 2 ns of clkb falling, while the bench's breakpoints
* still hold the step small. A latch fed by mirrored microamperes took 35 ns
* and stopped the conversion part way through its regeneration. It draws no
* current once decided and none in reset.
XMPLT  lt    clkb  vdda  vdda  sg13_hv_pmos w=2u  l=0.5u as=0.58p ad=0.58p ps=4.58u  pd=4.58u
* input pair, L=1u for matching
XMPIA  da    pa    lt    vdda  sg13_hv_pmos w=4u  l=1u   as=1.16p ad=1.16p ps=8.58u  pd=8.58u
XMPIB  db    pb    lt    vdda  sg13_hv_pmos w=4u  l=1u   as=1.16p ad=1.16p ps=8.58u  pd=8.58u
* cross-coupled inverters, small for speed
XMPXA  la    lb    da    vdda  sg13_hv_pmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMPXB  lb    la    db    vdda  sg13_hv_pmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMNXA  la    lb    vssa  vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMNXB  lb    la    vssa  vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
* reset of the outputs and the inner nodes, so no decision is remembered
XMNRA  la    clkb  vssa  vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMNRB  lb    clkb  vssa  vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMNDA  da    clkb  vssa  vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMNDB  db    clkb  vssa  vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u

* ----------------------------------------------------------------------------
* Buffers and SR latch
* ----------------------------------------------------------------------------
* Equal inverter loads on la and lb, because a state-dependent load there
* is an offset.
XMPIA2 sa    la    vdda  vdda  sg13_hv_pmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMNIA2 sa    la    vssa  vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMPIB2 sb    lb    vdda  vdda  sg13_hv_pmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMNIB2 sb    lb    vssa  vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u

* NAND latch: sa low sets bs, sb low clears it, both high in reset hold it.
* The weak pull-ups and strong pull-downs of bs make the operating point land
* on bs = 0 rather than on the metastable point.
XMPS1  bs    sa    vdda  vdda  sg13_hv_pmos w=1u  l=2u   as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMPS2  bs    bsb   vdda  vdda  sg13_hv_pmos w=1u  l=2u   as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMNS1  bs    sa    ns1   vssa  sg13_hv_nmos w=2u  l=0.5u as=0.58p ad=0.58p ps=4.58u  pd=4.58u
XMNS2  ns1   bsb   vssa  vssa  sg13_hv_nmos w=2u  l=0.5u as=0.58p ad=0.58p ps=4.58u  pd=4.58u
XMPR1  bsb   sb    vdda  vdda  sg13_hv_pmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMPR2  bsb   bs    vdda  vdda  sg13_hv_pmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMNR1  bsb   sb    nr1   vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMNR2  nr1   bs    vssa  vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u

* Wire load
Cwpa   pa    vssa  2f
Cwpb   pb    vssa  2f
Cwlt   lt    vssa  1f
Cwda   da    vssa  1f
Cwdb   db    vssa  1f
Cwla   la    vssa  2f
Cwlb   lb    vssa  2f
Cwsa   sa    vssa  2f
Cwsb   sb    vssa  2f
Cwbs   bs    vssa  5f
Cwbsb  bsb   vssa  3f

.ends comparator
