* ============================================================================
* startup_macro.sp  Start-up of sauts_analog on a 1 us VDDA ramp
* ============================================================================

* trtol=1 holds each step to the truncation-error estimate itself. With the
* default of 7 a gear step of 0.1 to 2 us jumped an event that lasts tens of
* ns (chop_amp's folding nodes dropping as its stage 2 tail wakes, the core
* start near 0.5 V), and Newton never recovered from that step.
.option method=gear reltol=1e-4 trtol=1
.include ../circuits/sauts_analog.sp

* ----------------------------------------------------------------------------
* Supply, a 1 us ramp
* ----------------------------------------------------------------------------
* Each ramp has its own bench, so that a solver stop on one leaves the
* figures of the other.

Vsup      sup 0 pwl(0 0 1u {vdd})
XRsup     sup vdda 0 rsil w=10u l=1u

* logic absent, every control and both test pins at 0 V
Vlogic    logic 0 0
XRlogic   logic vddd 0 rsil w=10u l=1u
Vlow      low 0 0
XRlow     low lctl 0 rppd w=1u l=10u
XRcal_p   cal_p 0 0 rppd w=1u l=10u
XRcal_n   cal_n 0 0 rppd w=1u l=10u

* ----------------------------------------------------------------------------
* Whole analog part
* ----------------------------------------------------------------------------

Xa vdda 0 vddd 0 cal_p cal_n bs lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl
+  lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl
+  lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl lctl
+  sauts_analog

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* start_us runs from VDDA first at 95% of its final value to the last time
* the core current (the drop across R_B) is below 90% of its settled value,
* and is zero when the core is there first. Settled values are read at the
* end of the run, and a core below 30 mV across R_B there has not started.
* The run starts from all nodes at 0 V, as the supply does.

.control
save v(vdda) v(xa.xbias.ne) v(xa.cal_b) v(xa.cal_e) v(xa.test)
tran 10n 300u 0 1u uic
let last = length(time) - 1

* core start
let supply = v(vdda)
let core = v(xa.xbias.ne)
let supply_up = vecmin(time + (supply lt 0.95*supply[last]))
let core_up = vecmax(time*(core lt 0.9*core[last]))
let start = (core_up - supply_up)*1e6
if start < 0
  let start = 0
end
if core[last] < 30m
  let start = 1e6
end
if time[last] < 299u
  let start = 1e6
end
echo "start_us = $&start"

* Q_CAL and the test switch
let qcal_reverse_vbe_v = vecmax(v(xa.cal_e) - v(xa.cal_b))
echo "qcal_reverse_vbe_v = $&qcal_reverse_vbe_v"
let test_switch_closed = 0
if vecmax(v(xa.test) - 0.5*v(vdda)) > 0
  let test_switch_closed = 1
end
echo "test_switch_closed = $&test_switch_closed"
.endc

.end
