Yamuna-Delay window comparator, trip points and settling
* ============================================================================
* window.sp    Window trip points, two-taps case and FLAG settling
* ============================================================================

.include ../spice/opamp.spice
.include ../spice/window.spice
.include ../spice/ptat_bias.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

Vsupply  vdd_pin 0 pwl 0 0 1u {vdd}
Rpin     vdd_pin vdd_pkg 0.1
Lpin     vdd_pkg vdd 1n

* ----------------------------------------------------------------------------
* Bias and window
* ----------------------------------------------------------------------------

Xbias    vb iref_lo iref_hi vdd 0 ptat_bias
Xwindow  sense iref_lo iref_hi flag vdd 0 window
Cflag    flag 0 5f
XCSENSE  sense 0 cparasitic c=300f

* Tap 0 on VB (four main units and the sense unit behind R_B = R_rep / 5),
* its collectors on an ammeter for the real unit current
XPASS    base 0 vb vdd sg13_lv_pmos w=4u l=0.13u
XRB      base rb 0 rppd w=0.5u l=11.27u
XQ1      tapc rb 0 0 npn13G2
XQ2      tapc rb 0 0 npn13G2
XQ3      tapc rb 0 0 npn13G2
XQ4      tapc rb 0 0 npn13G2
XQ5      tapc rb 0 0 npn13G2
Vtap     vdd tapc 0
XCVB     vb 0 cparasitic c=1p

* ----------------------------------------------------------------------------
* Sense stimulus
* ----------------------------------------------------------------------------

* The sense current is v(drive) times the tap 0 unit current, so the steps
* of one and two units and the ramp to 2.4 units hold at every corner. The
* first step waits 10 us, because the replica loop takes up to 7 us to
* bring VB in after the supply ramp.
Vdrive   drive 0 pwl 0 0 10u 0 10.001u 1 11u 1 11.001u 0 12u 0 12.001u 1
+                13u 1 13.001u 2 14u 2 14.001u 0 15u 0 55u 2.4
Bsense   sense 0 i = v(drive) * i(vtap) / 5

.control
tran 1n 55u 0 10n uic

* Core started
let dv = 1000 * (v(xbias.b) - v(xbias.c))
meas tran dvbe find dv at = 9.9u
echo "core_dvbe_mv = $&dvbe"

* Unit current of the bias, in mA
meas tran itap find i(vtap) at = 9.9u
let iunit_ma = itap / 5 * 1000
echo "unit_current_ma = $&iunit_ma"

* Trip points on the ramp
let half = {vdd} / 2
meas tran ratio_lo find v(drive) when v(flag) = half rise = 1 from = 15u
meas tran ratio_hi find v(drive) when v(flag) = half fall = 1 from = 15u
echo "flag_low_trip_ratio = $&ratio_lo"
echo "flag_high_trip_ratio = $&ratio_hi"

* Two taps on
meas tran flag_two find v(flag) at = 13.9u
echo "flag_two_on = $&flag_two"

* Settling after each step
let flag_rel = v(flag) / {vdd}
meas tran t_on   trig v(drive) val = 0.5 td = 9.5u rise = 1 targ flag_rel val = 0.5 td = 9.5u rise = 1
meas tran t_off  trig v(drive) val = 0.5 td = 10.5u fall = 1 targ flag_rel val = 0.5 td = 10.5u fall = 1
meas tran t_two  trig v(drive) val = 1.5 td = 12.5u rise = 1 targ flag_rel val = 0.5 td = 12.5u fall = 1
let settle = t_on
if t_off gt settle
  let settle = t_off
end
if t_two gt settle
  let settle = t_two
end
let settle_ns = settle / 1n
echo "flag_settle_ns = $&settle_ns"
.endc

.end
