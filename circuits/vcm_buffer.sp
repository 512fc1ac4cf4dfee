* ============================================================================
* vcm_buffer.sp  Unity-gain buffers for VCM and VB0
* ============================================================================

.subckt vcm_buffer vdda vssa ib vcm_ref vb0_ref vcm vb0

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* 1 uA input diode
XPB   ib   ib   vdda vdda sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* NMOS reference, 0.5 uA
XPN   nb   ib   vdda vdda sg13_hv_pmos w=1u l=8u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XNB   nb   nb   vssa vssa sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ----------------------------------------------------------------------------
* VCM buffer
* ----------------------------------------------------------------------------
* Two-stage, PMOS input. The large output capacitor takes the charge of C2
* and the dump current steps, and the Miller capacitor is sized against it.

* 0.5 uA tail
XPT1  t1   ib   vdda vdda sg13_hv_pmos w=1u l=8u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP1A  a1   vcm  t1   t1   sg13_hv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XP1B  o1   vcm_ref t1 t1  sg13_hv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XN1A  a1   a1   vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XN1B  o1   a1   vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* output stage, 3 uA pull-up, sink device at the mirror current density
XP2   vcm  ib   vdda vdda sg13_hv_pmos w=6u l=8u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
XN2   vcm  o1   vssa vssa sg13_hv_nmos w=12u l=4u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u

* compensation; the nulling resistor puts its zero near the crossover, since
* the output pole of the 34 pF load sits only a few times above it
XRZ1  o1   z1   vssa rppd w=0.5u l=180u
XCC1a z1   vcm  cap_cmim w=58u l=58u

* output decoupling, about 34 pF
XCL1a vcm  vssa cap_cmim w=75u l=75u
XCL1b vcm  vssa cap_cmim w=75u l=75u
XCL1c vcm  vssa cap_cmim w=75u l=75u
XCL1d vcm  vssa cap_cmim w=75u l=75u

* ----------------------------------------------------------------------------
* VB0 buffer
* ----------------------------------------------------------------------------
* Two-stage, NMOS input, PMOS output device that sources the collector, base
* and R1 currents of the core.

* 0.5 uA tail
XNT2  t2   nb   vssa vssa sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XN3A  a2   vb0  t2   vssa sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XN3B  o2   vb0_ref t2 vssa sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XP3A  a2   a2   vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XP3B  o2   a2   vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* output stage, sized for 3.5 uA at the mirror current density
XP4   vb0  o2   vdda vdda sg13_hv_pmos w=28u l=4u ng=1 as=8.12p ad=8.12p ps=56.58u pd=56.58u
XN4   vb0  nb   vssa vssa sg13_hv_nmos w=2u  l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* compensation
XRZ2  o2   z2   vssa rppd w=0.5u l=57u
XCC2  z2   vb0  cap_cmim w=62u l=62u

* output decoupling, about 5 pF
XCL2a vb0  vssa cap_cmim w=40u l=40u
XCL2b vb0  vssa cap_cmim w=40u l=40u

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
* vcm and vb0 are long lines, but their decoupling dwarfs the wire.

* bias
Cwib    ib      vssa 5f
Cwnb    nb      vssa 5f
* VCM buffer
Cwt1    t1      vssa 2f
Cwa1    a1      vssa 2f
Cwo1    o1      vssa 3f
Cwz1    z1      vssa 2f
Cwvcmr  vcm_ref vssa 5f
Cwvcm   vcm     vssa 50f
* VB0 buffer
Cwt2    t2      vssa 2f
Cwa2    a2      vssa 2f
Cwo2    o2      vssa 3f
Cwz2    z2      vssa 2f
Cwvb0r  vb0_ref vssa 5f
Cwvb0   vb0     vssa 30f

.ends vcm_buffer
