* ============================================================================
* test_mode.sp  Q_CAL through test_switch at 1, 3 and 10 uA
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and TEST high through a level shifter
* ----------------------------------------------------------------------------

Vsup    vdda_src 0 {vdd}
XRs     vdda_src vdda 0 rsil w=10u l=1u
Vtest   test_src  0 {vdd_logic}
Vtestb  testb_src 0 0
XRt     test_src  test  0 rppd w=0.5u l=1.5u
XRtb    testb_src testb 0 rppd w=0.5u l=1.5u
XLU     vdda 0 test testb en enb level_up

* ----------------------------------------------------------------------------
* Three tester channels, one forced current each
* ----------------------------------------------------------------------------

Iforce1 0 calp1 1u
Vgnd1   caln1 0 0
XSW1    vdda 0 en enb calp1 caln1 qb1 qe1 test_switch
XQ1     qb1 qb1 qe1 0 npn13G2 Nx=4

Iforce2 0 calp2 3u
Vgnd2   caln2 0 0
XSW2    vdda 0 en enb calp2 caln2 qb2 qe2 test_switch
XQ2     qb2 qb2 qe2 0 npn13G2 Nx=4

Iforce3 0 calp3 10u
Vgnd3   caln3 0 0
XSW3    vdda 0 en enb calp3 caln3 qb3 qe3 test_switch
XQ3     qb3 qb3 qe3 0 npn13G2 Nx=4

* die temperature as a node voltage in C
Btdie   tdie 0 v=temper

* ----------------------------------------------------------------------------
* Evaluation
* ----------------------------------------------------------------------------
* V = a + b ln(I) + R I at each current. Differences against the 1 uA point
* remove a, and the two remaining equations give b and R. Then b = n(T) k T/q,
* with the npn13G2 card's ideality n(T) = nf (1 + tnf (T - 300.15 K)),
* nf = 1.018 and tnf = 1.5e-4/K, which is a quadratic in T. A constant nf
* read 6 C high at 125 C. The card's reverse Early voltage (VER = 5.3 V) makes
* the base charge grow with VBE, which steepens the slope by about 0.5% at
* 25 C, so b is scaled back by that factor in a few fixed-point passes.

.control
op
let i1 = 1e-6
let i2 = 3e-6
let i3 = 10e-6
let v1 = v(calp1) - v(caln1)
let v2 = v(calp2) - v(caln2)
let v3 = v(calp3) - v(caln3)
let l2 = ln(i2/i1)
let l3 = ln(i3/i1)
let b = ((v2-v1)*(i3-i1) - (v3-v1)*(i2-i1)) / (l2*(i3-i1) - l3*(i2-i1))
let rs = ((v2-v1) - b*l2) / (i2-i1)
* card values: nf, tnf, tnom, PE, ME, VER, and k/q
let nf = 1.018
let tnf = 1.5e-4
let tnom = 300.15
let pe = 0.92
let me = 0.12
let ver = 5.3
let kq = 8.617333e-5
let quad_a = nf*tnf
let quad_b = nf*(1 - tnf*tnom)
let quad_c = b/kq
let tk = (sqrt(quad_b*quad_b + 4*quad_a*quad_c) - quad_b)/(2*quad_a)

* reverse Early effect of the card at the 3 uA junction voltage
let vj = v2 - rs*i2
let grade = (1 - vj/pe)^(-me)
let q1 = 1 + pe/(1 - me)*(1 - (1 - vj/pe)^(1 - me))/ver
let pass = 0
while pass < 6
  let nvt = nf*(1 + tnf*(tk - tnom))*kq*tk
  let quad_c = b*(1 - nvt*grade/(ver*q1))/kq
  let tk = (sqrt(quad_b*quad_b + 4*quad_a*quad_c) - quad_b)/(2*quad_a)
  let pass = pass + 1
end
let tcal = tk - 273.15
let vpin_1ua = v1
let vpin_3ua = v2
let vpin_10ua = v3
let rs_ohm = rs
let tdie_c = v(tdie)
let tcal_error_c = tcal - v(tdie)
print vpin_1ua
print vpin_3ua
print vpin_10ua
print rs_ohm
print tdie_c
print tcal_error_c
.endc

.end
