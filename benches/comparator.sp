* ============================================================================
* comparator.sp  Decision and delay of the comparator at 1 mV
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vmain     main_src 0 {vdd}
XRmain    main_src vdda 0 rsil w=10u l=1u
Vlogic    logic_src 0 {vdd_logic}
XRlogic   logic_src vddd 0 rsil w=10u l=1u

* bias_ref gives ib_cmp and VCM as in the macro, and the buffer drives VCM
Xbias     vdda 0 ibu itrim iq3 ib_chop ib_vbe ib_ota1 ib_ota2 ib_cmp ib_buf vcm_ref vb0_ref pg bias_ref
Xbuffer   vdda 0 ib_buf vcm_ref vb0_ref vcm vb0 vcm_buffer
* the unused bias outputs sink into diode loads like their users'
XLu       ibu    ibu    0    0    sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XLt       itrim  itrim  0    0    sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XLq       iq3    iq3    0    0    sg13_hv_nmos w=6u l=8u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XLc       ib_chop ib_chop vdda vdda sg13_hv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XLv       ib_vbe ib_vbe vdda vdda sg13_hv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL1       ib_ota1 ib_ota1 vdda vdda sg13_hv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL2       ib_ota2 ib_ota2 vdda vdda sg13_hv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ----------------------------------------------------------------------------
* Input: o2 steps between VCM - 1 mV and VCM + 1 mV before each strobe
* ----------------------------------------------------------------------------
* The step source sits on VCM, and 100 kOhm of rppd with the 200 fF of C3's
* wire stands for integrator 2's output.

Vstep     step vcm pwl(0 1m 12u 1m 12.01u -1m 22u -1m 22.01u 1m 32u 1m 32.01u -1m 42u -1m 42.01u 1m)
XRo2      step o2 0 rppd w=0.5u l=190u
Co2       o2 0 200f

* ----------------------------------------------------------------------------
* Strobe from the logic, through a kit buffer's 1 kOhm and level_up
* ----------------------------------------------------------------------------
* Strobes rise every 10 us from 8 us and last 3 us, as in the sequence. The
* latch powers up in either state, so the strobe at 8 us sets bs low before
* the four measured ones, and each of those must then move bs.

Vs        s_src  0 pulse(0 {vdd_logic} 8u 0.2n 0.2n 3u 10u)
Vsb       sb_src 0 pulse({vdd_logic} 0 8u 0.2n 0.2n 3u 10u)
XRs       s_src  s_l  0 rppd w=0.5u l=1.5u
XRsb      sb_src sb_l 0 rppd w=0.5u l=1.5u
XUp       vdda 0 s_l sb_l strobe strobeb level_up
Cws       strobe  0 5f
Cwsb      strobeb 0 5f

* ----------------------------------------------------------------------------
* Comparator, loaded by level_down as in the macro
* ----------------------------------------------------------------------------

XC        vdda 0 ib_cmp vcm o2 strobeb bs bsb comparator
XD        vddd 0 bs bs_logic level_down
Cbs       bs_logic 0 5f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* inp is VCM and inn is o2, so bs must be high after the first and third
* measured strobes and low after the second and fourth.
* The delay runs from strobeb at half of VDDA to the next crossing of bs, so
* a missed decision reads as a delay of a whole strobe period.
* The step is held to 50 ns. With 0.5 us, gear damped the regeneration of a
* 1 mV decision at ff with wcs passives, and the latch kept its last state.

.control
save v(strobeb) v(bs) v(vdda)
tran 1n 52u 0 50n
meas tran supply find v(vdda) at=7u
let half_v = supply / 2
meas tran s1 when v(strobeb)=$&half_v fall=2
meas tran s2 when v(strobeb)=$&half_v fall=3
meas tran s3 when v(strobeb)=$&half_v fall=4
meas tran s4 when v(strobeb)=$&half_v fall=5
meas tran b1 when v(bs)=$&half_v cross=1 td=$&s1
meas tran b2 when v(bs)=$&half_v cross=1 td=$&s2
meas tran b3 when v(bs)=$&half_v cross=1 td=$&s3
meas tran b4 when v(bs)=$&half_v cross=1 td=$&s4
meas tran v1 find v(bs) at=20.5u
meas tran v2 find v(bs) at=30.5u
meas tran v3 find v(bs) at=40.5u
meas tran v4 find v(bs) at=50.5u
let d1 = b1 - s1
let d2 = b2 - s2
let d3 = b3 - s3
let d4 = b4 - s4
let worst = d1
if d2 gt worst
  let worst = d2
end
if d3 gt worst
  let worst = d3
end
if d4 gt worst
  let worst = d4
end
let worst = worst * 1e9
let wrong = (v1 lt half_v) + (v2 gt half_v) + (v3 lt half_v) + (v4 gt half_v)
echo "comparator_delay_ns = $&worst"
echo "comparator_wrong = $&wrong"
.endc

.end
