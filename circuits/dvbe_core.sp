* ============================================================================
* dvbe_core.sp  Matched bipolars, unit sinks and unit resistors
* ============================================================================

.subckt dvbe_core vssa vb0 ibu u0 u1 u2 u3 e1 e2 b1 b2 r1 r3 r2t vbe cal_b cal_e

* ----------------------------------------------------------------------------
* Bipolars
* ----------------------------------------------------------------------------
* Self-heating is off in Q1 to Q3. At 0.5 to 1.5 uA it is a few mK, and with
* it on the operating point of the loop often fails on a NaN in the card.
XQ1    vb0    b1     e1     vssa   npn13G2 Nx=1 selft=0
XQ2    vb0    b2     e2     vssa   npn13G2 Nx=1 selft=0
* Q3 is four instances, since the card draws one area factor for each
* instance whatever its Nx. It takes 2 uA on vbe, 0.5 uA for each unit.
XQ3a   vbe    vbe    vssa   vssa   npn13G2 Nx=1 selft=0
XQ3b   vbe    vbe    vssa   vssa   npn13G2 Nx=1 selft=0
XQ3c   vbe    vbe    vssa   vssa   npn13G2 Nx=1 selft=0
XQ3d   vbe    vbe    vssa   vssa   npn13G2 Nx=1 selft=0
* Nx=4 for low self-heating at the test currents. It sits at zero current in
* operation, where the card's self-heating stalls the solver, so it is off.
* By the card's 3.3 kK/W it would be about 2 mK at 1 uA and 24 mK at 10 uA.
XQcal  cal_b  cal_b  cal_e  vssa   npn13G2 Nx=4 selft=0

* ----------------------------------------------------------------------------
* Unit sinks
* ----------------------------------------------------------------------------
* Self-cascode reference. The wide cascode runs at a lower VGS than the long
* sink, so every sink sits at about 0.2 V and the emitters keep 0.6 V of room.
XMref   nref   ibu    vssa   vssa   sg13_hv_nmos w=2u l=12u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMcref  ibu    ibu    nref   vssa   sg13_hv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u

* four identical 0.5 uA units, L=12u for matching and output resistance
XMsink0 ns0    ibu    vssa   vssa   sg13_hv_nmos w=2u l=12u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMsink1 ns1    ibu    vssa   vssa   sg13_hv_nmos w=2u l=12u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMsink2 ns2    ibu    vssa   vssa   sg13_hv_nmos w=2u l=12u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMsink3 ns3    ibu    vssa   vssa   sg13_hv_nmos w=2u l=12u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMcasc0 u0     ibu    ns0    vssa   sg13_hv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMcasc1 u1     ibu    ns1    vssa   sg13_hv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMcasc2 u2     ibu    ns2    vssa   sg13_hv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMcasc3 u3     ibu    ns3    vssa   sg13_hv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u

* ----------------------------------------------------------------------------
* Unit resistors, rppd 2.6u x 270u, about 27 kOhm each
* ----------------------------------------------------------------------------
* R1, three units
XR1a   vb0    r1a    vssa   rppd w=2.6u l=270u
XR1b   r1a    r1b    vssa   rppd w=2.6u l=270u
XR1c   r1b    r1     vssa   rppd w=2.6u l=270u

* R1/3, one unit
XR3    vb0    r3     vssa   rppd w=2.6u l=270u

* R2, 45 units. alpha = 45/3 left the least curvature of 44, 45 and 46 units.
XR2u0   r2t    r2n1   vssa   rppd w=2.6u l=270u
XR2u1   r2n1   r2n2   vssa   rppd w=2.6u l=270u
XR2u2   r2n2   r2n3   vssa   rppd w=2.6u l=270u
XR2u3   r2n3   r2n4   vssa   rppd w=2.6u l=270u
XR2u4   r2n4   r2n5   vssa   rppd w=2.6u l=270u
XR2u5   r2n5   r2n6   vssa   rppd w=2.6u l=270u
XR2u6   r2n6   r2n7   vssa   rppd w=2.6u l=270u
XR2u7   r2n7   r2n8   vssa   rppd w=2.6u l=270u
XR2u8   r2n8   r2n9   vssa   rppd w=2.6u l=270u
XR2u9   r2n9   r2n10  vssa   rppd w=2.6u l=270u
XR2u10  r2n10  r2n11  vssa   rppd w=2.6u l=270u
XR2u11  r2n11  r2n12  vssa   rppd w=2.6u l=270u
XR2u12  r2n12  r2n13  vssa   rppd w=2.6u l=270u
XR2u13  r2n13  r2n14  vssa   rppd w=2.6u l=270u
XR2u14  r2n14  r2n15  vssa   rppd w=2.6u l=270u
XR2u15  r2n15  r2n16  vssa   rppd w=2.6u l=270u
XR2u16  r2n16  r2n17  vssa   rppd w=2.6u l=270u
XR2u17  r2n17  r2n18  vssa   rppd w=2.6u l=270u
XR2u18  r2n18  r2n19  vssa   rppd w=2.6u l=270u
XR2u19  r2n19  r2n20  vssa   rppd w=2.6u l=270u
XR2u20  r2n20  r2n21  vssa   rppd w=2.6u l=270u
XR2u21  r2n21  r2n22  vssa   rppd w=2.6u l=270u
XR2u22  r2n22  r2n23  vssa   rppd w=2.6u l=270u
XR2u23  r2n23  r2n24  vssa   rppd w=2.6u l=270u
XR2u24  r2n24  r2n25  vssa   rppd w=2.6u l=270u
XR2u25  r2n25  r2n26  vssa   rppd w=2.6u l=270u
XR2u26  r2n26  r2n27  vssa   rppd w=2.6u l=270u
XR2u27  r2n27  r2n28  vssa   rppd w=2.6u l=270u
XR2u28  r2n28  r2n29  vssa   rppd w=2.6u l=270u
XR2u29  r2n29  r2n30  vssa   rppd w=2.6u l=270u
XR2u30  r2n30  r2n31  vssa   rppd w=2.6u l=270u
XR2u31  r2n31  r2n32  vssa   rppd w=2.6u l=270u
XR2u32  r2n32  r2n33  vssa   rppd w=2.6u l=270u
XR2u33  r2n33  r2n34  vssa   rppd w=2.6u l=270u
XR2u34  r2n34  r2n35  vssa   rppd w=2.6u l=270u
XR2u35  r2n35  r2n36  vssa   rppd w=2.6u l=270u
XR2u36  r2n36  r2n37  vssa   rppd w=2.6u l=270u
XR2u37  r2n37  r2n38  vssa   rppd w=2.6u l=270u
XR2u38  r2n38  r2n39  vssa   rppd w=2.6u l=270u
XR2u39  r2n39  r2n40  vssa   rppd w=2.6u l=270u
XR2u40  r2n40  r2n41  vssa   rppd w=2.6u l=270u
XR2u41  r2n41  r2n42  vssa   rppd w=2.6u l=270u
XR2u42  r2n42  r2n43  vssa   rppd w=2.6u l=270u
XR2u43  r2n43  r2n44  vssa   rppd w=2.6u l=270u
XR2u44  r2n44  vssa   vssa   rppd w=2.6u l=270u

* ----------------------------------------------------------------------------
* Emitter capacitor
* ----------------------------------------------------------------------------
* Holds e1 - e2 through the few ns of skew and switch charge at each DEM and
* phh edge. Without it the emitters jump by about 0.3 V.
XCe    e1     e2     cap_cmim w=36u l=36u
.ends dvbe_core
