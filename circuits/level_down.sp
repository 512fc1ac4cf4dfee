* ============================================================================
* level_down.sp  Bitstream shifter from 3.3 V to 1.2 V logic
* ============================================================================

.subckt level_down vddd vssd in out

* first inverter, thick gate takes the 3.3 V input
XMP1 mid in  vddd vddd sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XMN1 mid in  vssd vssd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* output inverter
XMP2 out mid vddd vddd sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.58p  ad=0.58p  ps=4.58u pd=4.58u
XMN2 out mid vssd vssd sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* wire load
Cwmid   mid     vssd 2f
Cwout   out     vssd 10f

.ends level_down
