* ============================================================================
* startup.sp  Start-up of bias_ref after VDDA ramps of 1 us and 1 ms
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies, a 1 us ramp and a 1 ms ramp
* ----------------------------------------------------------------------------

Vsup_bf   sup_bf 0 pwl(0 0 1u {vdd})
XRsup_bf  sup_bf vdda_bf 0 rsil w=10u l=1u
Vsup_bs   sup_bs 0 pwl(0 0 1m {vdd})
XRsup_bs  sup_bs vdda_bs 0 rsil w=10u l=1u


* ----------------------------------------------------------------------------
* bias_ref alone, with diode loads for its consumers
* ----------------------------------------------------------------------------

XBf vdda_bf 0 ibu_bf itrim_bf q3_bf if1 if2 if3 if4 if5 if6 vcm_ref_bf vb0_ref_bf pg_bf bias_ref
XMUf ibu_bf ibu_bf 0 0 sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XRTf itrim_bf q3_bf 0 rppd w=2.6u l=180u
XQ3f q3_bf q3_bf 0 0 npn13G2 Nx=4
XL1f if1 if1 vdda_bf vdda_bf sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XL2f if2 if2 vdda_bf vdda_bf sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XL3f if3 if3 vdda_bf vdda_bf sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XL4f if4 if4 vdda_bf vdda_bf sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XL5f if5 if5 vdda_bf vdda_bf sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XL6f if6 if6 vdda_bf vdda_bf sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Cwf1 vcm_ref_bf 0 5f
Cwf2 vb0_ref_bf 0 5f
Cwf3 pg_bf 0 20f

XBs vdda_bs 0 ibu_bs itrim_bs q3_bs is1 is2 is3 is4 is5 is6 vcm_ref_bs vb0_ref_bs pg_bs bias_ref
XMUs ibu_bs ibu_bs 0 0 sg13_hv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XRTs itrim_bs q3_bs 0 rppd w=2.6u l=180u
XQ3s q3_bs q3_bs 0 0 npn13G2 Nx=4
XL1s is1 is1 vdda_bs vdda_bs sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XL2s is2 is2 vdda_bs vdda_bs sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XL3s is3 is3 vdda_bs vdda_bs sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XL4s is4 is4 vdda_bs vdda_bs sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XL5s is5 is5 vdda_bs vdda_bs sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XL6s is6 is6 vdda_bs vdda_bs sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Cws1 vcm_ref_bs 0 5f
Cws2 vb0_ref_bs 0 5f
Cws3 pg_bs 0 20f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* start_us runs from VDDA first at 95% of its final value to the last time
* the core current (the drop across R_B) is below 90% of its settled value,
* and is zero when the core is there first. Settled values are read at the
* end of the run, and a core below 30 mV across R_B there has not started. The run starts from all nodes at 0 V, as the supplies do,
* because an operating point with every supply at zero ends in NaN inside
* the self-heating npn13G2 cards.

.control
save v(vdda_bf) v(vdda_bs) v(xbf.ne) v(xbs.ne) v(xbf.s) v(xbs.s)
tran 50n 1.2m 0 2u uic
let last = length(time) - 1

* bias_ref alone, 1 us and 1 ms
let supply = v(vdda_bf)
let core = v(xbf.ne)
let supply_up = vecmin(time + (supply lt 0.95*supply[last]))
let core_up = vecmax(time*(core lt 0.9*core[last]))
let start = (core_up - supply_up)*1e6
if start < 0
  let start = 0
end
if core[last] < 30m
  let start = 1e6
end
if time[last] < 1.19m
  let start = 1e6
end
echo "start_us = $&start"
let sense_min_v = vecmin(v(xbf.s))
echo "sense_min_v = $&sense_min_v"

let supply = v(vdda_bs)
let core = v(xbs.ne)
let supply_up = vecmin(time + (supply lt 0.95*supply[last]))
let core_up = vecmax(time*(core lt 0.9*core[last]))
let start = (core_up - supply_up)*1e6
if start < 0
  let start = 0
end
if core[last] < 30m
  let start = 1e6
end
if time[last] < 1.19m
  let start = 1e6
end
echo "start_us = $&start"
let sense_min_v = vecmin(v(xbs.s))
echo "sense_min_v = $&sense_min_v"

.endc

.end
