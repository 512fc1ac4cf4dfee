* ============================================================================
* level_shift.sp  Delay, settling and safe state of the level shifters
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vmain     main_src 0 pwl(0 0 1u {vdd})
XRmain    main_src vdda 0 rsil w=10u l=1u
Vfast     fast_src 0 pwl(0 0 1u {vdd})
XRfast    fast_src vdda_fast 0 rsil w=10u l=1u
Vslow     slow_src 0 pwl(0 0 1m {vdd})
XRslow    slow_src vdda_slow 0 rsil w=10u l=1u

* ----------------------------------------------------------------------------
* Logic drive, one kit buffer (1 kOhm) per input
* ----------------------------------------------------------------------------

Vin       in_src  0 pwl(0 0         20u 0         20.0002u {vdd_logic} 40u {vdd_logic} 40.0002u 0)
Vinb      inb_src 0 pwl(0 {vdd_logic} 20u {vdd_logic} 20.0002u 0         40u 0         40.0002u {vdd_logic})
XRin_u    in_src  in_u    0 rppd w=0.5u l=1.5u
XRinb_u   inb_src inb_u   0 rppd w=0.5u l=1.5u
XRin_s    in_src  in_s    0 rppd w=0.5u l=1.5u
XRinb_s   inb_src inb_s   0 rppd w=0.5u l=1.5u

* VDDD absent, so every logic output sits at 0 V
Vidle     idle_src 0 0
XRin_f    idle_src in_f   0 rppd w=0.5u l=1.5u
XRinb_f   idle_src inb_f  0 rppd w=0.5u l=1.5u
XRin_w    idle_src in_w   0 rppd w=0.5u l=1.5u
XRinb_w   idle_src inb_w  0 rppd w=0.5u l=1.5u

* ----------------------------------------------------------------------------
* Shifters under test
* ----------------------------------------------------------------------------

XU        vdda 0 in_u inb_u out_u outb_u level_up
XS        vdda 0 in_s inb_s out_s outb_s level_static
XUF       vdda_fast 0 in_f inb_f out_f outb_f level_up
XUW       vdda_slow 0 in_w inb_w out_w outb_w level_up

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* phh line, the heaviest fast control: chopper gates and wire
Cout_u    out_u  0 50f
Coutb_u   outb_u 0 50f
Cwo_u     out_u  0 5f
Cwb_u     outb_u 0 5f

* a coarse shorting switch of trim_ladder (XMc3 to XMc6), the largest gate a
* trim bit drives, on each output
XGo_s     0 out_s  0 0 sg13_hv_nmos w=60u l=0.45u ng=6 as=11.6p ad=8.7p ps=82.32u pd=61.74u
XGb_s     0 outb_s 0 0 sg13_hv_nmos w=60u l=0.45u ng=6 as=11.6p ad=8.7p ps=82.32u pd=61.74u
Cwo_s     out_s  0 5f
Cwb_s     outb_s 0 5f

* switch gates and wire of an ordinary control
Cout_f    out_f  0 35f
Coutb_f   outb_f 0 35f
Cout_w    out_w  0 35f
Coutb_w   outb_w 0 35f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Delays run from the buffer's source at half the logic supply to out at half
* of VDDA. The settling time of level_static ends when out and outb are both
* within 10% of VDDA. The idle current is the larger mean VDDA current of the
* two held states, and safe_out_v the highest out of the unpowered-logic
* instances after their ramps end. The run starts from all nodes at 0 V.

.control
save v(in_src) v(out_u) v(out_s) v(outb_s) v(out_f) v(outb_f) v(out_w) v(outb_w) v(vdda) i(vmain)
tran 10n 1.2m 0 1u uic

meas tran supply find v(vdda) at=19u
meas tran logic find v(in_src) at=39u
let half = supply/2
let half_logic = logic/2
let high = 0.9*supply
let low = 0.1*supply

meas tran rise trig v(in_src) val=$&half_logic rise=1 td=19u targ v(out_u) val=$&half rise=1 td=19u
meas tran fall trig v(in_src) val=$&half_logic fall=1 td=39u targ v(out_u) val=$&half fall=1 td=39u
let level_up_delay_rise_ns = rise*1e9
let level_up_delay_fall_ns = fall*1e9
echo "level_up_delay_rise_ns = $&level_up_delay_rise_ns"
echo "level_up_delay_fall_ns = $&level_up_delay_fall_ns"

meas tran set_out when v(out_s)=$&high rise=1 td=19u
meas tran set_outb when v(outb_s)=$&low fall=1 td=19u
meas tran clear_out when v(out_s)=$&low fall=1 td=39u
meas tran clear_outb when v(outb_s)=$&high rise=1 td=39u
let settle = max(max(set_out, set_outb) - 20u, max(clear_out, clear_outb) - 40u)
let level_static_settle_us = settle*1e6
echo "level_static_settle_us = $&level_static_settle_us"

meas tran safe_fast max v(out_f) from=2u to=1.2m
meas tran safe_slow max v(out_w) from=1.0m to=1.2m
meas tran safeb_fast min v(outb_f) from=2u to=1.2m
meas tran safeb_slow min v(outb_w) from=1.0m to=1.2m
let safe_out_v = max(safe_fast, safe_slow)
let safe_outb_v = min(safeb_fast, safeb_slow)
echo "safe_out_v = $&safe_out_v"
echo "safe_outb_v = $&safe_outb_v"

meas tran idle_high avg i(vmain) from=30u to=39u
meas tran idle_low avg i(vmain) from=100u to=1.2m
let idle_current_na = max(abs(idle_high), abs(idle_low))*1e9
echo "idle_current_na = $&idle_current_na"
.endc

.end
