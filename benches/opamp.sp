Yamuna-Delay op-amp, open-loop gain into the V-to-I gate load
* ============================================================================
* opamp.sp    Open-loop gain and phase of the op-amp
* ============================================================================

.include ../spice/opamp.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

Vsupply  vdd_pin 0        {vdd}
Rpin     vdd_pin vdd_pkg  0.1
Lpin     vdd_pkg vdd      1n

* ----------------------------------------------------------------------------
* Op-amp, follower at DC and open at AC
* ----------------------------------------------------------------------------

* The input sits at the V-to-I level of 0.6 V, the lower and harder end of
* the common-mode range.
Vin      inp 0 dc 0.6 ac 1
Xamp     inp inn out vdd 0 opamp
Lloop    out inn 1G
Cloop    inn 0   1

* Gate load of the V-to-I stage: V-to-I device, replica mirror, references
XLOADV   ldv out vdd vdd sg13_lv_pmos w=8u   l=0.3u ng=8
XLOADR   ldr out vdd vdd sg13_lv_pmos w=112u l=0.3u ng=112
XLOADL   ldl out vdd vdd sg13_lv_pmos w=0.9u l=0.3u ng=1
XLOADH   ldh out vdd vdd sg13_lv_pmos w=2.7u l=0.3u ng=3
Rldv     ldv 0 12k
Rldr     ldr 0 860
Rldl     ldl 0 100k
Rldh     ldh 0 33k

.control
op
let vout = v(out)
echo "opamp_out_v = $&vout"

ac dec 40 10 10G
let a_db = vdb(out)
let a_ph = 180 / pi * cph(v(out) / v(inp))
meas ac gain_db find a_db at = 10
meas ac ugf     when a_db = 0
meas ac ph_ugf  find a_ph when a_db = 0
let ugf_mhz = ugf / 1e6
let pm      = 180 + ph_ugf
echo "opamp_gain_db = $&gain_db"
echo "opamp_ugf_mhz = $&ugf_mhz"
echo "opamp_pm_deg = $&pm"
.endc

.end
