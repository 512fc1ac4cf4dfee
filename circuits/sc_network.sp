* ============================================================================
* sc_network.sp  Integrator capacitors and transfer switches
* ============================================================================

.subckt sc_network vdda vssa vcm s1 o1 s2 o2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db run runb

* ----------------------------------------------------------------------------
* C1, 16 units from s1 to o1
* ----------------------------------------------------------------------------
* 60 um units, about 5.4 pF. Every capacitor of the loop is one unit or a
* count of units, so the unit sets the swings and not the decisions. At this
* size integrator 1 stays about 0.1 V inside the OTA's 70 dB range at fast_hot.
XC1_1   s1    o1    cap_cmim w=60u l=60u
XC1_2   s1    o1    cap_cmim w=60u l=60u
XC1_3   s1    o1    cap_cmim w=60u l=60u
XC1_4   s1    o1    cap_cmim w=60u l=60u
XC1_5   s1    o1    cap_cmim w=60u l=60u
XC1_6   s1    o1    cap_cmim w=60u l=60u
XC1_7   s1    o1    cap_cmim w=60u l=60u
XC1_8   s1    o1    cap_cmim w=60u l=60u
XC1_9   s1    o1    cap_cmim w=60u l=60u
XC1_10  s1    o1    cap_cmim w=60u l=60u
XC1_11  s1    o1    cap_cmim w=60u l=60u
XC1_12  s1    o1    cap_cmim w=60u l=60u
XC1_13  s1    o1    cap_cmim w=60u l=60u
XC1_14  s1    o1    cap_cmim w=60u l=60u
XC1_15  s1    o1    cap_cmim w=60u l=60u
XC1_16  s1    o1    cap_cmim w=60u l=60u

* ----------------------------------------------------------------------------
* C3, about 16 pF from s2 to o2
* ----------------------------------------------------------------------------
XC3_1   s2    o2    cap_cmim w=60u l=60u
XC3_2   s2    o2    cap_cmim w=60u l=60u
XC3_3   s2    o2    cap_cmim w=60u l=60u

* ----------------------------------------------------------------------------
* C2, one unit of C1
* ----------------------------------------------------------------------------
* The top plate (c2t) only meets vcm and s2, and its switches open first.
XC2     c2t   c2m   cap_cmim w=60u l=60u
* 1 MOhm in series: C2 draws its charge from o1 and vcm over a few us
XRC2a   c2m   c2r   vssa  rhigh w=0.5u l=170u
XRC2b   c2r   c2b   vssa  rhigh w=0.5u l=170u

* ----------------------------------------------------------------------------
* Sampling of o1 in ph1
* ----------------------------------------------------------------------------
XMS1   c2t   ph1   vcm   vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMS2   c2b   ph1d  o1    vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMS3   c2b   ph1db o1    vdda  sg13_hv_pmos w=2u  l=0.5u as=0.58p ad=0.58p ps=4.58u  pd=4.58u

* ----------------------------------------------------------------------------
* Transfer to s2 in ph2
* ----------------------------------------------------------------------------
XMT1   c2t   ph2   s2    vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMT2   c2b   ph2d  vcm   vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u

* ----------------------------------------------------------------------------
* Reset of C1 and C3
* ----------------------------------------------------------------------------
XMR1   s1    runb  o1    vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMR2   s1    run   o1    vdda  sg13_hv_pmos w=2u  l=0.5u as=0.58p ad=0.58p ps=4.58u  pd=4.58u
XMR3   s2    runb  o2    vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMR4   s2    run   o2    vdda  sg13_hv_pmos w=2u  l=0.5u as=0.58p ad=0.58p ps=4.58u  pd=4.58u

* Both plates of C2 go to vcm in reset. In the safe state every phase is low,
* and C2 would otherwise float.
XMR5   c2t   runb  vcm   vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMR6   c2b   runb  vcm   vssa  sg13_hv_nmos w=1u  l=0.5u as=0.29p ad=0.29p ps=2.58u  pd=2.58u

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cws1   s1    vssa  5f
Cwo1   o1    vssa  10f
Cws2   s2    vssa  5f
Cwo2   o2    vssa  10f
Cwc2t  c2t   vssa  3f
Cwc2b  c2b   vssa  3f

.ends sc_network
