* ============================================================================
* ota.sp  Folded-cascode integrator OTA with PMOS inputs
* ============================================================================

.subckt ota vdda vssa ib inp inn out

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* 1 uA reference, L=4u for matching
XMP0   ib    ib    vdda  vdda  sg13_hv_pmos w=4u  l=4u  as=1.16p ad=1.16p ps=8.58u  pd=8.58u
* sink bias at the density of the sinks
XMPB1  vbn   ib    vdda  vdda  sg13_hv_pmos w=4u  l=4u  as=1.16p ad=1.16p ps=8.58u  pd=8.58u
XMNB1  vbn   vbn   vssa  vssa  sg13_hv_nmos w=8u  l=4u  as=2.32p ad=2.32p ps=16.58u pd=16.58u
* cascode bias
XMPB2  vbnc  ib    vdda  vdda  sg13_hv_pmos w=4u  l=4u  as=1.16p ad=1.16p ps=8.58u  pd=8.58u
* The long diode leaves the sinks about 0.2 V at tt. Its VGS rises with
* temperature faster than the cascodes' do, so it is no longer than the low
* end of the output range at fast_hot allows.
XMNB2  vbnc  vbnc  vssa  vssa  sg13_hv_nmos w=1u  l=5u  as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMNB3  vbpc  vbn   vssa  vssa  sg13_hv_nmos w=8u  l=4u  as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMPB3  vbpc  vbpc  vdda  vdda  sg13_hv_pmos w=1u  l=4u  as=0.29p ad=0.29p ps=2.58u  pd=2.58u

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* 2 uA tail
XMPT   tail  ib    vdda  vdda  sg13_hv_pmos w=8u  l=4u  as=2.32p ad=2.32p ps=16.58u pd=16.58u
* wide pair in weak inversion for gm
XMPI1  fa    inp   tail  tail  sg13_hv_pmos w=10u l=1u  as=2.9p  ad=2.9p  ps=20.58u pd=20.58u
XMPI2  fb    inn   tail  tail  sg13_hv_pmos w=10u l=1u  as=2.9p  ad=2.9p  ps=20.58u pd=20.58u

* ----------------------------------------------------------------------------
* Folding sinks and cascodes
* ----------------------------------------------------------------------------
* 2 uA sinks, wide for a small VDSAT and L=4u for output resistance
XMN1   fa    vbn   vssa  vssa  sg13_hv_nmos w=16u l=4u  as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMN2   fb    vbn   vssa  vssa  sg13_hv_nmos w=16u l=4u  as=4.64p ad=4.64p ps=32.58u pd=32.58u
* 1 uA cascodes, wide so they saturate close to the sinks
XMNC1  xa    vbnc  fa    vssa  sg13_hv_nmos w=8u  l=1u  as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMNC2  out   vbnc  fb    vssa  sg13_hv_nmos w=8u  l=1u  as=2.32p ad=2.32p ps=16.58u pd=16.58u

* ----------------------------------------------------------------------------
* Cascoded mirror load
* ----------------------------------------------------------------------------
XMPC1  xa    vbpc  pa    vdda  sg13_hv_pmos w=8u  l=1u  as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMPC2  out   vbpc  pb    vdda  sg13_hv_pmos w=8u  l=1u  as=2.32p ad=2.32p ps=16.58u pd=16.58u
* 1 uA mirror, L=4u for output resistance
XMP1   pa    xa    vdda  vdda  sg13_hv_pmos w=4u  l=4u  as=1.16p ad=1.16p ps=8.58u  pd=8.58u
XMP2   pb    xa    vdda  vdda  sg13_hv_pmos w=4u  l=4u  as=1.16p ad=1.16p ps=8.58u  pd=8.58u

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
* bias lines about 40 um, folding and mirror nodes about 15 um
Cwib   ib    vssa  6f
Cwvbn  vbn   vssa  6f
Cwvbnc vbnc  vssa  6f
Cwvbpc vbpc  vssa  6f
Cwtail tail  vssa  3f
Cwfa   fa    vssa  3f
Cwfb   fb    vssa  3f
Cwxa   xa    vssa  3f
Cwpa   pa    vssa  2f
Cwpb   pb    vssa  2f
Cwinp  inp   vssa  3f
Cwinn  inn   vssa  3f
Cwout  out   vssa  5f

.ends ota
