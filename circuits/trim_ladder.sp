* ============================================================================
* trim_ladder.sp  PTAT trim segments, coarse shorting switches, fine tap selector
* ============================================================================
* I_TRIM flows from itop down through eight fine segments and four coarse
* segments into vbe. The tap sits k fine segments above the coarse chain, and
* a coarse segment is in the path while its bit is 1, so the tap is
* (8*(8*b6 + 4*b5 + 2*b4 + b3) + 4*b2 + 2*b1 + b0) segments of about 740 Ohm
* above vbe. The tap selector carries no current. The coarse switches carry
* I_TRIM, so they are wide: at 0.5 uA each adds about 16 uV at 25 C, and all
* four closed leave about 0.015 C at 125 C after the 25 C trim, because their
* resistance rises faster than PTAT.

.subckt trim_ladder vssa itop vbe tap t0 t1 t2 tb0 tb1 tb2 tb3 tb4 tb5 tb6

* ----------------------------------------------------------------------------
* Coarse segments, one rppd strip each, 2.6 um wide like the fine ones
* ----------------------------------------------------------------------------
* Each strip is as long as N fine segments less N-1 contact heads, so it
* equals N fine segments at 25 C (99.5 Ohm/um and 27 Ohm of heads by the
* card). Its temperature coefficient is that of a long strip like R_B, which
* sets I_TRIM, so the coarse part of the tap voltage stays PTAT.
XRc6    c3    vbe   vssa  rppd w=2.6u l=477.86u
XRc5    c2    c3    vssa  rppd w=2.6u l=238.79u
XRc4    c1    c2    vssa  rppd w=2.6u l=119.26u
XRc3    m     c1    vssa  rppd w=2.6u l=59.49u

* shorting switches, closed while the bit is 0: about 31 Ohm at 25 C and
* 44 Ohm at 125 C with 2.2 V of gate drive above vbe
XMc6    c3    tb6   vbe   vssa  sg13_hv_nmos w=60u l=0.45u ng=6 as=11.6p ad=8.7p ps=82.32u pd=61.74u
XMc5    c2    tb5   c3    vssa  sg13_hv_nmos w=60u l=0.45u ng=6 as=11.6p ad=8.7p ps=82.32u pd=61.74u
XMc4    c1    tb4   c2    vssa  sg13_hv_nmos w=60u l=0.45u ng=6 as=11.6p ad=8.7p ps=82.32u pd=61.74u
XMc3    m     tb3   c1    vssa  sg13_hv_nmos w=60u l=0.45u ng=6 as=11.6p ad=8.7p ps=82.32u pd=61.74u

* ----------------------------------------------------------------------------
* Fine segments, rppd 2.6u x 7.2u, about 740 Ohm each
* ----------------------------------------------------------------------------
XRf0    k1    m     vssa  rppd w=2.6u l=7.2u
XRf1    k2    k1    vssa  rppd w=2.6u l=7.2u
XRf2    k3    k2    vssa  rppd w=2.6u l=7.2u
XRf3    k4    k3    vssa  rppd w=2.6u l=7.2u
XRf4    k5    k4    vssa  rppd w=2.6u l=7.2u
XRf5    k6    k5    vssa  rppd w=2.6u l=7.2u
XRf6    k7    k6    vssa  rppd w=2.6u l=7.2u
XRf7    itop  k7    vssa  rppd w=2.6u l=7.2u

* ----------------------------------------------------------------------------
* Fine tap selector
* ----------------------------------------------------------------------------
* The tap drives only an amplifier gate, so minimum switches are enough.

* bit 0
XMs0_0  m      tb0   s1_0   vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMs0_1  k1     t0    s1_0   vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMs0_2  k2     tb0   s1_1   vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMs0_3  k3     t0    s1_1   vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMs0_4  k4     tb0   s1_2   vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMs0_5  k5     t0    s1_2   vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMs0_6  k6     tb0   s1_3   vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMs0_7  k7     t0    s1_3   vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* bit 1
XMs1_0  s1_0   tb1   s2_0   vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMs1_1  s1_1   t1    s2_0   vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMs1_2  s1_2   tb1   s2_1   vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMs1_3  s1_3   t1    s2_1   vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* bit 2
XMs2_0  s2_0   tb2   tap    vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMs2_1  s2_1   t2    tap    vssa  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
* The coarse strips run about 900 um folded beside the fine ones, about
* 0.1 fF/um on their joints; the tap line runs to vbe_amp.
Cwc3   c3     vssa  20f
Cwc2   c2     vssa  10f
Cwc1   c1     vssa  6f
Cwm    m      vssa  4f
Cws1_0 s1_0   vssa  1f
Cws1_1 s1_1   vssa  1f
Cws1_2 s1_2   vssa  1f
Cws1_3 s1_3   vssa  1f
Cws2_0 s2_0   vssa  1f
Cws2_1 s2_1   vssa  1f
Cwtap  tap    vssa  5f
.ends trim_ladder
