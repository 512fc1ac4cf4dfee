* ============================================================================
* test_switch.sp  Q_CAL connection to the calibration pins
* ============================================================================

.subckt test_switch vdda vssa en enb cal_p cal_n qb qe

* ----------------------------------------------------------------------------
* Pin switches
* ----------------------------------------------------------------------------
* Each path is two NMOS in series. When open, the middle node floats between
* the two off devices and the outer one sees a negative gate drive, which cuts
* the hot leakage from a pin held at VDDA. A PMOS half would add little drive
* at the 0.7 V base and would leak from its well into a grounded pin.


* collector and base path, wide: its resistance rises with current, which
* the three-current fit cannot remove
XMNB1 midb en  cal_p vssa sg13_hv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMNB2 qb   en  midb vssa sg13_hv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* emitter path
XMNE1 mide en  cal_n vssa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMNE2 qe   en  mide vssa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ----------------------------------------------------------------------------
* Parking and clamp
* ----------------------------------------------------------------------------

* park both terminals of Q_CAL at VSSA
XMPKB qb   enb vssa vssa sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMPKE qe   enb vssa vssa sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* reverse base-emitter clamp, diode-connected from emitter to base
XMCL  qe   qe  qb   vssa sg13_hv_nmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* en hold-down. Below about 0.13 V of VDDA the shifter's latch is unresolved
* and en sits near VDDA, while enb already reads high. Three times the
* shifter's 1 um PMOS holds en under 20 mV and VDDA/2 at ff, 125 C.
XMHD  en   enb vssa vssa sg13_hv_nmos w=3u l=0.45u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
* The pin lines run from the pads, the Q_CAL lines to the core.

Cwcalp  cal_p   vssa 50f
Cwcaln  cal_n   vssa 50f
Cwmidb  midb    vssa 2f
Cwmide  mide    vssa 2f
Cwqb    qb      vssa 10f
Cwqe    qe      vssa 10f
Cwen    en      vssa 5f
Cwenb   enb     vssa 5f

.ends test_switch
