* ============================================================================
* level_static.sp  Static logic to 3.3 V shifter for TRIM
* ============================================================================

.subckt level_static vdda vssa in inb out outb

* 4x the kit minimum, which still flips at ss, 1.08 V, -40 C
XMN1 outb in   vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* as XMN1
XMN2 out  inb  vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* weak, so the inputs win, and still 40 ns into the 40 fF of the tap gates
XMP1 out  outb vdda vdda sg13_hv_pmos w=0.3u l=3u    ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* as XMP1
XMP2 outb out  vdda vdda sg13_hv_pmos w=0.3u l=3u    ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* wire load
Cwout   out     vssa 2f
Cwoutb  outb    vssa 2f

.ends level_static
