* ============================================================================
* dem_switch.sp  Unit-sink rotation and base resistor swap
* ============================================================================

.subckt dem_switch vdda vssa u0 u1 u2 u3 e1 e2 b1 b2 r1 r3 usel0 usel1 usel2 usel3
+ uselb0 uselb1 uselb2 uselb3 phh phhb

* ----------------------------------------------------------------------------
* Emitter routing
* ----------------------------------------------------------------------------
* minimum switches, since they carry only the unit currents and their charge
* lands on the emitters
XMe1u0 u0     usel0  e1     vssa   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMe2u0 u0     uselb0 e2     vssa   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMe1u1 u1     usel1  e1     vssa   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMe2u1 u1     uselb1 e2     vssa   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMe1u2 u2     usel2  e1     vssa   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMe2u2 u2     uselb2 e2     vssa   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMe1u3 u3     usel3  e1     vssa   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMe2u3 u3     uselb3 e2     vssa   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* Base resistor swap
* ----------------------------------------------------------------------------
* The R1/3 switches are three times wider, so the switch drops scale with the
* resistors and the base-current compensation still holds.
XMb1r1 b1     phh    r1     vssa   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMb2r3 b2     phh    r3     vssa   sg13_hv_nmos w=3u l=0.45u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMb1r3 b1     phhb   r3     vssa   sg13_hv_nmos w=3u l=0.45u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMb2r1 b2     phhb   r1     vssa   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* The bases sit near 1.7 V, so an NMOS alone has about 0.45 V of drive while
* VDDA ramps through 2.2 V and the bases lose their DC path. Each switch has a
* PMOS partner on the opposite phase, in the same 1:3 ratio.
XMb1r1p b1    phhb   r1     vdda   sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMb2r3p b2    phhb   r3     vdda   sg13_hv_pmos w=6u l=0.45u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMb1r3p b1    phh    r3     vdda   sg13_hv_pmos w=6u l=0.45u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMb2r1p b2    phh    r1     vdda   sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
* emitter and base lines run about 60 um to the drawn core, selects about 40 um
Cwu0    u0     vssa   4f
Cwu1    u1     vssa   4f
Cwu2    u2     vssa   4f
Cwu3    u3     vssa   4f
Cwe1    e1     vssa   8f
Cwe2    e2     vssa   8f
Cwb1    b1     vssa   8f
Cwb2    b2     vssa   8f
Cwr1    r1     vssa   4f
Cwr3    r3     vssa   4f
Cws0    usel0  vssa   6f
Cws1    usel1  vssa   6f
Cws2    usel2  vssa   6f
Cws3    usel3  vssa   6f
Cwsb0   uselb0 vssa   6f
Cwsb1   uselb1 vssa   6f
Cwsb2   uselb2 vssa   6f
Cwsb3   uselb3 vssa   6f
Cwphh   phh    vssa   6f
Cwphhb  phhb   vssa   6f
.ends dem_switch
