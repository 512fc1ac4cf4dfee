* ============================================================================
* core.sp  dVBE of the core at one and three unit sinks
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* About 0.5 uA at tt into the self-cascode reference through rhigh

Vsup    vdda_src 0 {vdd}
XRs     vdda_src vdda 0 rsil w=10u l=1u
XRbias  vdda ibu 0 rhigh w=0.5u l=1500u
Vvb0    vb0_src 0 1.7
XRvb0   vb0_src vb0 0 rsil w=2u l=2u

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* Unit 0 feeds Q1 and units 1 to 3 feed Q2. Both bases sit at VB0, and Q3
* and Q_CAL are parked at 0 V.

Xcore   0 vb0 ibu e1 e2 e2 e2 e1 e2 vb0 vb0 r1 r3 r2t 0 0 0 dvbe_core

* R1 and R2 are read in a second operating point, through the same rsil as
* VB0. In the first, R1 sits at VB0's source level and R2 at 0 V.
Vr1     r1_src  0 1.7
XRr1    r1_src  r1  0 rsil w=2u l=2u
Vr2     r2_src  0 0
XRr2    r2_src  r2t 0 rsil w=2u l=2u

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

Bvtln3  vtln3 0 v=8.617333e-5*(temper+273.15)*ln(3)

.control
op
let dvbe_mv        = 1e3*(v(e1) - v(e2))
let ideal_mv       = 1e3*v(vtln3)
let dvbe_error_pct = 100*(dvbe_mv/ideal_mv - 1)
let unit_ua        = 1e6*abs(i(vvb0))/4
print dvbe_mv
print ideal_mv
print unit_ua
print dvbe_error_pct

* R2/R1, against 47/3
alter vr1 dc=0.7
alter vr2 dc=1
op
let r1_kohm     = 1e-3*(v(vb0) - v(r1))/abs(i(vr1))
let r2_kohm     = 1e-3*v(r2t)/abs(i(vr2))
let alpha_ratio = r2_kohm/r1_kohm
print r1_kohm
print r2_kohm
print alpha_ratio
.endc

.end
