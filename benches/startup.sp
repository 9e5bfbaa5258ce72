Yamuna-Delay bias start-up, slow and fast supply ramps
* ============================================================================
* startup.sp    Bias start-up from slow and fast supply ramps
* ============================================================================

.include ../spice/opamp.spice
.include ../spice/window.spice
.include ../spice/ptat_bias.spice

.param slow_ramp = 100u
.param fast_ramp = 100n

* ----------------------------------------------------------------------------
* Slow ramp
* ----------------------------------------------------------------------------

Vslow    vdds_pin 0 pwl 0 0 {slow_ramp} {vdd}
Rpins    vdds_pin vdds_pkg 0.1
Lpins    vdds_pkg vdds 1n

Xslow    vbs ilos ihis vdds 0 ptat_bias
Xwins    senses ilos ihis flags vdds 0 window
Cflags   flags 0 5f

* Tap base path: R_B = R_rep / 3, two main units and the sense unit
XPASSs   bases 0 vbs vdds sg13_lv_pmos w=4u l=0.13u
XRBs     rbs bases 0 rppd w=0.5u l=18.8u
XQs1     vdds   rbs 0 0 npn13G2
XQs2     vdds   rbs 0 0 npn13G2
XQss     senses rbs 0 0 npn13G2
XCVBs    vbs 0 cparasitic c=1p

* ----------------------------------------------------------------------------
* Fast ramp
* ----------------------------------------------------------------------------

Vfast    vddf_pin 0 pwl 0 0 {fast_ramp} {vdd}
Rpinf    vddf_pin vddf_pkg 0.1
Lpinf    vddf_pkg vddf 1n

Xfast    vbf ilof ihif vddf 0 ptat_bias
Xwinf    sensef ilof ihif flagf vddf 0 window
Cflagf   flagf 0 5f

XPASSf   basef 0 vbf vddf sg13_lv_pmos w=4u l=0.13u
XRBf     rbf basef 0 rppd w=0.5u l=18.8u
XQf1     vddf   rbf 0 0 npn13G2
XQf2     vddf   rbf 0 0 npn13G2
XQfs     sensef rbf 0 0 npn13G2
XCVBf    vbf 0 cparasitic c=1p

.control
tran 10n 130u 0 50n uic

* Core started
let dv_slow = 1000 * (v(xslow.b) - v(xslow.c))
let dv_fast = 1000 * (v(xfast.b) - v(xfast.c))
meas tran dvbe_slow find dv_slow at = 129u
meas tran dvbe_fast find dv_fast at = 129u
echo "core_dvbe_mv = $&dvbe_slow"
echo "core_dvbe_mv = $&dvbe_fast"

* Settling of the V-to-I current, read as its voltage on R_3
meas tran vi_slow find v(xslow.vi) at = 129u
meas tran vi_fast find v(xfast.vi) at = 129u
let err_slow  = abs(v(xslow.vi) / vi_slow - 1)
let err_fast  = abs(v(xfast.vi) / vi_fast - 1)
let late_slow = (err_slow gt 0.05) * (time gt 100u) * (time - 100u)
let late_fast = (err_fast gt 0.05) * (time gt 100n) * (time - 100n)
let slow_us   = abs(vecmax(late_slow)) / 1u
let fast_us   = abs(vecmax(late_fast)) / 1u
let worst_us  = slow_us
if fast_us gt slow_us
  let worst_us = fast_us
end

* Settling of VB, which the taps see once the replica loop has closed
meas tran vb_slow find v(vbs) at = 129u
meas tran vb_fast find v(vbf) at = 129u
let vb_err_slow  = abs(v(vbs) - vb_slow)
let vb_err_fast  = abs(v(vbf) - vb_fast)
let vb_late_slow = (vb_err_slow gt 0.01) * (time gt 100u) * (time - 100u)
let vb_late_fast = (vb_err_fast gt 0.01) * (time gt 100n) * (time - 100n)
let vb_slow_us   = abs(vecmax(vb_late_slow)) / 1u
let vb_fast_us   = abs(vecmax(vb_late_fast)) / 1u
let vb_worst_us  = vb_slow_us
if vb_fast_us gt vb_slow_us
  let vb_worst_us = vb_fast_us
end

echo "slow_settle_us = $&slow_us"
echo "fast_settle_us = $&fast_us"
echo "settle_us = $&worst_us"
echo "vb_settle_us = $&vb_worst_us"
.endc

.end
