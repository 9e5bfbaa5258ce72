Yamuna-Delay bias loops, loop gain of the PTAT, V-to-I and replica loops
* ============================================================================
* loop.sp    Loop gain of the three bias loops
* ============================================================================

.include ../spice/opamp.spice
.include ../spice/window.spice
.include ../spice/ptat_bias.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

Vsupply  vdd_pin 0        {vdd}
Rpin     vdd_pin vdd_pkg  0.1
Lpin     vdd_pkg vdd      1n

* ----------------------------------------------------------------------------
* Bias block with every loop opened at its op-amp inputs
* ----------------------------------------------------------------------------

* No loop feeds another at AC once all three are opened, so they are opened
* at once and driven one at a time. The inductors close each loop at DC.
Xbias    vb iref_lo iref_hi vdd 0 ptat_bias loop=1

Lbreak1p xbias.amp1_inp xbias.b  1G
Lbreak1n xbias.amp1_inn xbias.a  1G
Cinj1p   xbias.amp1_inp inj1     1
Cinj1n   xbias.amp1_inn 0        1
Vinj1    inj1 0 dc 0 ac 1

Lbreak2p xbias.amp2_inp xbias.vi 1G
Lbreak2n xbias.amp2_inn xbias.pt 1G
Cinj2p   xbias.amp2_inp inj2     1
Cinj2n   xbias.amp2_inn 0        1
Vinj2    inj2 0 dc 0 ac 0

Lbreak3p xbias.amp3_inp xbias.rc 1G
Lbreak3n xbias.amp3_inn xbias.vi 1G
Cinj3p   xbias.amp3_inp inj3     1
Cinj3n   xbias.amp3_inn 0        1
Vinj3    inj3 0 dc 0 ac 0

* The opened inputs start where their nets sit, because a transient
* operating point sees the 1 GH breaks as open loops.
.nodeset v(xbias.amp1_inp)=0.73 v(xbias.amp1_inn)=0.73 v(xbias.amp2_inp)=0.6
+        v(xbias.amp2_inn)=0.6 v(xbias.amp3_inp)=0.6 v(xbias.amp3_inn)=0.6
+        v(vb)=0.87 v(xbias.pv)=0.62 v(xbias.pg)=0.6

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

Xwindow  sense iref_lo iref_hi flag vdd 0 window
Cflag    flag 0 5f

* Tap 7 base path on VB: pass switch, R_B = R_rep / 6, five main units
* and the sense unit. Self-heating is off in these units alone, because
* Newton fails in it from a zero start. They load VB, the replica loop's output.
XPASS    base 0 vb vdd sg13_lv_pmos w=4u l=0.13u
XRB      base rb 0 rppd w=0.5u l=9.35u
XQ1      vdd   rb 0 0 npn13G2 selft=0
XQ2      vdd   rb 0 0 npn13G2 selft=0
XQ3      vdd   rb 0 0 npn13G2 selft=0
XQ4      vdd   rb 0 0 npn13G2 selft=0
XQ5      vdd   rb 0 0 npn13G2 selft=0
XQS      sense rb 0 0 npn13G2 selft=0

* VB wiring and decoupling
XCVB     vb 0 cparasitic c=1p

.control
* Supply ramp for the transient fallback
optran 1 1 1 10n 20u 2u
op

* Core started
let dvbe = 1000 * (v(xbias.b) - v(xbias.c))
echo "core_dvbe_mv = $&dvbe"

* PTAT loop
ac dec 40 10 10G
let t_ptat  = -(v(xbias.b) - v(xbias.a)) / (v(xbias.amp1_inp) - v(xbias.amp1_inn))
let db_ptat = db(t_ptat)
let ph_ptat = 180 / pi * cph(t_ptat)
meas ac dc_ptat    find db_ptat at = 10
meas ac ugf_ptat   when db_ptat = 0
meas ac phu_ptat   find ph_ptat when db_ptat = 0
meas ac g180_ptat  find db_ptat when ph_ptat = -180
let pm_ptat = 180 + phu_ptat
let gm_ptat = -g180_ptat
set dc1 = $&dc_ptat
set pm1 = $&pm_ptat
set gm1 = $&gm_ptat

* V-to-I loop
alter @vinj1[acmag] = 0
alter @vinj2[acmag] = 1
ac dec 40 10 10G
let t_vtoi  = -(v(xbias.vi) - v(xbias.pt)) / (v(xbias.amp2_inp) - v(xbias.amp2_inn))
let db_vtoi = db(t_vtoi)
let ph_vtoi = 180 / pi * cph(t_vtoi)
meas ac dc_vtoi    find db_vtoi at = 10
meas ac ugf_vtoi   when db_vtoi = 0
meas ac phu_vtoi   find ph_vtoi when db_vtoi = 0
meas ac g180_vtoi  find db_vtoi when ph_vtoi = -180
let pm_vtoi = 180 + phu_vtoi
let gm_vtoi = -g180_vtoi
set dc2 = $&dc_vtoi
set pm2 = $&pm_vtoi
set gm2 = $&gm_vtoi

* Replica loop
alter @vinj2[acmag] = 0
alter @vinj3[acmag] = 1
ac dec 40 10 10G
let t_rep  = -(v(xbias.rc) - v(xbias.vi)) / (v(xbias.amp3_inp) - v(xbias.amp3_inn))
let db_rep = db(t_rep)
let ph_rep = 180 / pi * cph(t_rep)
meas ac dc_rep    find db_rep at = 10
meas ac ugf_rep   when db_rep = 0
meas ac phu_rep   find ph_rep when db_rep = 0
meas ac g180_rep  find db_rep when ph_rep = -180
let pm_rep = 180 + phu_rep
let gm_rep = -g180_rep

* A transient fallback operating point linearises to a dead loop, so the
* margins are printed only where every loop has gain at 10 Hz.
if $dc1 gt 20 & $dc2 gt 20 & dc_rep gt 20
  echo "phase_margin_deg = $pm1"
  echo "phase_margin_deg = $pm2"
  echo "phase_margin_deg = $&pm_rep"
  echo "gain_margin_db = $gm1"
  echo "gain_margin_db = $gm2"
  echo "gain_margin_db = $&gm_rep"
end
.endc

.end
