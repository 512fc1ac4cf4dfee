* ============================================================================
* stability.sp  Loop gain of every Sauts feedback amplifier
* ============================================================================

* rshunt gives the switch nodes of the tap selector a DC path (1 TOhm)
.option method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Analog path with its loops opened
* ----------------------------------------------------------------------------
* Every probe source is dc 0 and ac 0 here, and the control section gives ac
* to a few loops at a time that do not disturb one another. Steering parks
* every current on vcm, run is high and the trim code is 64.

.subckt loop_set vdda vssa hi lo phh phhb phl phlb ph1 ph1b ph1d ph1db ph2 ph2b
+ ph2d ph2db usel0 usel1 usel2 usel3 usel0b usel1b usel2b usel3b

* bias and buffered levels
Xbias    vdda vssa ibu itrim vbe ib_chop ib_vbe ib_ota1 ib_ota2 ib_cmp ib_buf
+        vcm_ref vb0_ref pg bias_ref
Vcm_ref  vcm_refx vcm_ref dc 0 ac 0
Vb0_ref  vb0_refx vb0_ref dc 0 ac 0
Xbuffer  vdda vssa ib_buf vcm_refx vb0_refx vcm_out vb0_out vcm_buffer
Vcm_out  vcm_out vcm dc 0 ac 0
Vb0_out  vb0_out vb0 dc 0 ac 0

* front end
Xcore    vssa vb0 ibu u0 u1 u2 u3 e1 e2 b1 b2 r1 r3 r2t vbe cal_b cal_e dvbe_core
Xdem     vdda vssa u0 u1 u2 u3 e1 e2 b1 b2 r1 r3 usel0 usel1 usel2 usel3 usel0b usel1b
+        usel2b usel3b phh phhb dem_switch
Vdvbe_p  ea e1 dc 0 ac 0
Vdvbe_n  eb e2 dc 0 ac 0 180
Xchop    vdda vssa ib_chop ea eb phh phhb phl phlb r1 ip ipq chop_amp
Xtrim    vssa itrim vbe tap lo lo lo hi hi hi hi hi hi lo trim_ladder
Vvbe     tapx tap dc 0 ac 0
Xvbe     vdda vssa ib_vbe tapx fb phl phlb in inq vbe_amp
Vvbe_out fb r2t dc 0 ac 0

* modulator
Xsteer   vssa vcm s1 s2 ip ipq in inq lo hi lo hi lo hi lo hi current_steer
Vint1_p  p1 vcm dc 0 ac 0
Vint1_n  n1 s1 dc 0 ac 0 180
Xota1    vdda vssa ib_ota1 p1 n1 o1 ota
Vint2_p  p2 vcm dc 0 ac 0
Vint2_n  n2 s2 dc 0 ac 0 180
Xota2    vdda vssa ib_ota2 p2 n2 o2 ota
Xsc      vdda vssa vcm s1 o1 s2 o2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db hi lo sc_network
Xcompare vdda vssa ib_cmp vcm o2 hi bs bsb comparator

* Narrow on-state NMOS across C1 and C3 give each integrator its DC operating
* point. At about 1 MOhm and a few fF they set corners of 3 to 20 kHz, far
* below the crossovers.
XMdc1    o1 hi s1 vssa sg13_hv_nmos w=0.15u l=20u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMdc2    o2 hi s2 vssa sg13_hv_nmos w=0.15u l=20u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* test transistor parked
Xtest    vdda vssa lo hi cal_p cal_n cal_b cal_e test_switch
XRcal_p  cal_p vssa vssa rppd w=1u l=10u
XRcal_n  cal_n vssa vssa rppd w=1u l=10u
.ends loop_set

* ----------------------------------------------------------------------------
* Two static states, each with its own supply and control levels
* ----------------------------------------------------------------------------

* set a: phh and phl high, phase 1, unit 0 alone on e1
Vsupply_a supply_a 0 {vdd}
XRsupply_a supply_a vdda_a 0 rsil w=10u l=1u
Vhigh_a   high_a 0 {vdd}
XRhigh_a  high_a hi_a 0 rppd w=1u l=10u
Vlow_a    low_a 0 0
XRlow_a   low_a lo_a 0 rppd w=1u l=10u
Xa vdda_a 0 hi_a lo_a hi_a lo_a hi_a lo_a hi_a lo_a hi_a lo_a lo_a hi_a lo_a hi_a
+  hi_a lo_a lo_a lo_a lo_a hi_a hi_a hi_a loop_set

* set b: phh and phl low, phase 2, unit 0 alone on e2
Vsupply_b supply_b 0 {vdd}
XRsupply_b supply_b vdda_b 0 rsil w=10u l=1u
Vhigh_b   high_b 0 {vdd}
XRhigh_b  high_b hi_b 0 rppd w=1u l=10u
Vlow_b    low_b 0 0
XRlow_b   low_b lo_b 0 rppd w=1u l=10u
Xb vdda_b 0 hi_b lo_b lo_b hi_b lo_b hi_b lo_b hi_b lo_b hi_b hi_b lo_b hi_b lo_b
+  lo_b hi_b hi_b hi_b hi_b lo_b lo_b lo_b loop_set

* integrators start from the middle of their range
.nodeset v(xa.s1)=1.2 v(xa.o1)=1.2 v(xa.s2)=1.2 v(xa.o2)=1.2
.nodeset v(xb.s1)=1.2 v(xb.o1)=1.2 v(xb.s2)=1.2 v(xb.o2)=1.2

* ----------------------------------------------------------------------------
* Loop gains
* ----------------------------------------------------------------------------
* Plain break at MOS gates for the dVBE loops and the integrators: sources of
* +0.5 and -0.5 at both amplifier inputs, T = -(vp - vn)/(vp' - vn') with
* primes on the amplifier side. vbe_amp and the buffers sense and drive one
* net inside the cell, so they take two runs with the loop closed: ac at the
* reference input gives out/mid, ac in series with the output pin gives
* mid/out, and T = -(out/mid)(mid/out) at the gate of the output device.
* The closed-loop gain alone would carry the input pair's common-mode error.

.control
set wr_singlescale
set wr_vecnames
save v(xa.e1) v(xa.e2) v(xa.ea) v(xa.eb) v(xb.e1) v(xb.e2) v(xb.ea) v(xb.eb)
+ v(xa.vcm) v(xa.s1) v(xa.p1) v(xa.n1) v(xa.s2) v(xa.p2) v(xa.n2)
+ v(xb.vcm) v(xb.s1) v(xb.p1) v(xb.n1) v(xb.s2) v(xb.p2) v(xb.n2)
+ v(xa.fb) v(xa.xvbe.go) v(xa.vb0_out) v(xa.xbuffer.o2)
+ v(xb.vcm_out) v(xb.xbuffer.o1)

* dVBE loops, phh = 1 in set a and phh = 0 in set b
alter @v.xa.vdvbe_p[acmag] = 0.5
alter @v.xa.vdvbe_n[acmag] = 0.5
alter @v.xb.vdvbe_p[acmag] = 0.5
alter @v.xb.vdvbe_n[acmag] = 0.5
ac dec 20 1 1g
let t = -(v(xa.e1) - v(xa.e2))/(v(xa.ea) - v(xa.eb))
let tmag = mag(t)
meas ac ugf_dvbe_phh1_hz when tmag=1 fall=1
wrdata loop_dvbe_phh1.txt real(t) imag(t)
let t = -(v(xb.e1) - v(xb.e2))/(v(xb.ea) - v(xb.eb))
let tmag = mag(t)
meas ac ugf_dvbe_phh0_hz when tmag=1 fall=1
wrdata loop_dvbe_phh0.txt real(t) imag(t)
alter @v.xa.vdvbe_p[acmag] = 0
alter @v.xa.vdvbe_n[acmag] = 0
alter @v.xb.vdvbe_p[acmag] = 0
alter @v.xb.vdvbe_n[acmag] = 0

* integrator 1, phase 1 in set a and phase 2 in set b
alter @v.xa.vint1_p[acmag] = 0.5
alter @v.xa.vint1_n[acmag] = 0.5
alter @v.xb.vint1_p[acmag] = 0.5
alter @v.xb.vint1_n[acmag] = 0.5
ac dec 20 1 1g
let t = -(v(xa.vcm) - v(xa.s1))/(v(xa.p1) - v(xa.n1))
let tmag = mag(t)
meas ac ugf_int1_ph1_hz when tmag=1 fall=1
wrdata loop_int1_ph1.txt real(t) imag(t)
let t = -(v(xb.vcm) - v(xb.s1))/(v(xb.p1) - v(xb.n1))
let tmag = mag(t)
meas ac ugf_int1_ph2_hz when tmag=1 fall=1
wrdata loop_int1_ph2.txt real(t) imag(t)
alter @v.xa.vint1_p[acmag] = 0
alter @v.xa.vint1_n[acmag] = 0
alter @v.xb.vint1_p[acmag] = 0
alter @v.xb.vint1_n[acmag] = 0

* integrator 2, phase 1 in set a and phase 2 in set b
alter @v.xa.vint2_p[acmag] = 0.5
alter @v.xa.vint2_n[acmag] = 0.5
alter @v.xb.vint2_p[acmag] = 0.5
alter @v.xb.vint2_n[acmag] = 0.5
ac dec 20 1 1g
let t = -(v(xa.vcm) - v(xa.s2))/(v(xa.p2) - v(xa.n2))
let tmag = mag(t)
meas ac ugf_int2_ph1_hz when tmag=1 fall=1
wrdata loop_int2_ph1.txt real(t) imag(t)
let t = -(v(xb.vcm) - v(xb.s2))/(v(xb.p2) - v(xb.n2))
let tmag = mag(t)
meas ac ugf_int2_ph2_hz when tmag=1 fall=1
wrdata loop_int2_ph2.txt real(t) imag(t)
alter @v.xa.vint2_p[acmag] = 0
alter @v.xa.vint2_n[acmag] = 0
alter @v.xb.vint2_p[acmag] = 0
alter @v.xb.vint2_n[acmag] = 0

* VBE loop and vb0 buffer in set a, vcm buffer in set b: reference inputs
alter @v.xa.vvbe[acmag] = 1
alter @v.xa.vb0_ref[acmag] = 1
alter @v.xb.vcm_ref[acmag] = 1
ac dec 20 1 1g
set forward_plot = $curplot
let vbe_forward = v(xa.fb)/v(xa.xvbe.go)
let vb0_forward = v(xa.vb0_out)/v(xa.xbuffer.o2)
let vcm_forward = v(xb.vcm_out)/v(xb.xbuffer.o1)
alter @v.xa.vvbe[acmag] = 0
alter @v.xa.vb0_ref[acmag] = 0
alter @v.xb.vcm_ref[acmag] = 0

* the same loops, output pins
alter @v.xa.vvbe_out[acmag] = 1
alter @v.xa.vb0_out[acmag] = 1
alter @v.xb.vcm_out[acmag] = 1
ac dec 20 1 1g
let t = -{$forward_plot}.vbe_forward*v(xa.xvbe.go)/v(xa.fb)
let tmag = mag(t)
meas ac ugf_vbe_hz when tmag=1 fall=1
wrdata loop_vbe.txt real(t) imag(t)
let t = -{$forward_plot}.vb0_forward*v(xa.xbuffer.o2)/v(xa.vb0_out)
let tmag = mag(t)
meas ac ugf_buf_vb0_hz when tmag=1 fall=1
wrdata loop_buf_vb0.txt real(t) imag(t)
let t = -{$forward_plot}.vcm_forward*v(xb.xbuffer.o1)/v(xb.vcm_out)
let tmag = mag(t)
meas ac ugf_buf_vcm_hz when tmag=1 fall=1
wrdata loop_buf_vcm.txt real(t) imag(t)
.endc

.end
