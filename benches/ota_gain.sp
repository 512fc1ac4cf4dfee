* ============================================================================
* ota_gain.sp  Open-loop gain of the integrator OTA across its output
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply, bias and VCM
* ----------------------------------------------------------------------------

Vsupply  supply  0      {vdd}
XRsupply supply  vdda   0      rsil w=4u l=2u
Xbias    vdda 0 ibu itrim iq3 ibchop ibvbe ibota1 ibota2 ibcmp ibbuf vcmref vb0ref pg
+        bias_ref
Xbuffer  vdda 0 ibbuf vcmref vb0ref vcm vb0 vcm_buffer

* unused outputs, loaded as in the macro
XRibu    vdda   ibu    0  rppd w=2.6u l=270u
XRitrim  vdda   itrim  0  rppd w=2.6u l=270u
XRiq3    vdda   iq3    0  rppd w=2.6u l=270u
XRchop   vdda   ibchop 0  rppd w=2.6u l=270u
XRvbe    vdda   ibvbe  0  rppd w=2.6u l=270u
XRota2   vdda   ibota2 0  rppd w=2.6u l=270u
XRcmp    vdda   ibcmp  0  rppd w=2.6u l=270u
XRvb0    vb0    0      0  rppd w=2.6u l=270u

* ----------------------------------------------------------------------------
* OTA of integrator 1, open loop
* ----------------------------------------------------------------------------
* The inverting input is swept around VCM through the resistance of a closed
* transfer switch. The output carries C1 and the comparator-side wire only,
* since the sweep is DC.

Vdiff    sweep  vcm    0
XRin     sweep  inn    0  rppd w=0.5u l=1.5u
Xota     vdda 0 ibota1 vcm inn out ota
Cload    out    0      5f

* ----------------------------------------------------------------------------
* Gain range
* ----------------------------------------------------------------------------
* out_low_v and out_high_v bound the outputs at which the gain is 70 dB or
* more, and the gains at 0.45 V and 2.45 V are those at the ends of the
* widest swing of integrator 1 seen in a conversion. The sweep covers the
* systematic offset with 1 uV steps.

.control
dc Vdiff -6m 6m 1u
let gain = abs(deriv(v(out)))
let good = gain ge 3162
let low = vecmin(v(out) + 10*(1 - good))
let high = vecmax(v(out)*good)
let peak = 20*log10(vecmax(gain))
echo "out_low_v = $&low"
echo "out_high_v = $&high"
echo "gain_peak_db = $&peak"
let gain_db = 20*log10(gain)
meas dc gain_045_db find gain_db when v(out)=0.45
meas dc gain_245_db find gain_db when v(out)=2.45
.endc
.end
