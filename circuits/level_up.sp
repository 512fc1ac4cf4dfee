* ============================================================================
* level_up.sp  Logic to 3.3 V shifter with a safe state
* ============================================================================

.subckt level_up vdda vssa in inb out outb

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* With VDDD absent the logic holds in and inb at 0 V, and the latch is set by
* the VDDA ramp alone. XMP1 is twice XMP2, so x rises ahead of xb, and XMN3
* then pulls xb low. Every ramp ends with x high, which is out low and outb
* high, and it still does with XMP1 and XMP2 equal.

* 3.5x the width at which XMP1 stops the flip (ss, 1.08 V, -40 C)
XMN1 x    in   vssa vssa sg13_hv_nmos w=3u   l=0.45u ng=1 as=0.87p  ad=0.87p  ps=6.58u pd=6.58u
* as XMN1
XMN2 xb   inb  vssa vssa sg13_hv_nmos w=3u   l=0.45u ng=1 as=0.87p  ad=0.87p  ps=6.58u pd=6.58u
* weak, so XMN1 wins, and twice XMP2 for the safe state
XMP1 x    xb   vdda vdda sg13_hv_pmos w=0.3u l=0.9u  ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* half of XMP1
XMP2 xb   x    vdda vdda sg13_hv_pmos w=0.3u l=1.8u  ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* safe state keeper, meets XMP2 only while x falls, so its size costs no delay
XMN3 xb   x    vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
* The NMOS are as wide as the PMOS. The low trip point lets out fall before x
* is fully up, which brings the fall delay close to the rise delay.

* 1 ns edges into the 55 fF of the phh line
XMP3 out  x    vdda vdda sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
* low trip point
XMN4 out  x    vssa vssa sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
* as XMP3
XMP4 outb xb   vdda vdda sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
* as XMN4
XMN5 outb xb   vssa vssa sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* wire load
Cwx  x    vssa 2f
Cwxb xb   vssa 2f

.ends level_up
