* ============================================================================
* ttd_tap.spice    Bias-switched common-emitter tap, two sizes
* ============================================================================

* The tap is switched by its base bias alone. C_D couples the input line to
* the base, the collector array feeds the output line through a fixed-gate
* NMOS cascode, and the off state clamps the bias node behind R_B. The clamp
* sits behind R_B so that an off tap loads its line node with C_D in series
* with the small off-state base capacitance, not with all of C_D. The cascode
* gives the off-tap isolation (about 0.02 fF effective at 22 GHz).
*
* R_B = R_rep/(N+1) with R_rep = 30 kohm in ptat_bias, so the base-current
* drop of N main units plus the sense unit is half that of the replica.

* ----------------------------------------------------------------------------
* Four main units (taps 0 to 3)
* ----------------------------------------------------------------------------

.subckt ttd_tap4 IN OUT VB SEL SENSE VDD VSS cd_side=9.95u

* select inverter
xmpi  selb SEL VDD VDD sg13_lv_pmos w=1u l=0.13u          ; logic only
xmni  selb SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; logic only

* bias pass, clamp and base resistor
xmpass bias selb VB VDD sg13_lv_pmos w=4u l=0.13u         ; 10 uA base current, under 1 mV drop
xmclmp bias selb VSS VSS sg13_lv_nmos w=1u l=0.13u        ; DC clamp only, R_B isolates it at RF
xrb   bias base VSS rppd w=0.5u l=11.27u                  ; 6 kohm = R_rep/5
xcd   IN base cap_cmim w={cd_side} l={cd_side}            ; C_D, trims tap gain between unit steps

* main units, each a separate Nx=1 instance for mismatch
xq1   coll base VSS VSS npn13G2 Nx=1                      ; 0.5 mA a unit
xq2   coll base VSS VSS npn13G2 Nx=1
xq3   coll base VSS VSS npn13G2 Nx=1
xq4   coll base VSS VSS npn13G2 Nx=1

* sense unit on the shared base
xqs   SENSE base VSS VSS npn13G2 Nx=1                     ; I_unit into the window

* cascode
xmcas OUT VDD coll VSS sg13_lv_nmos w=40u l=0.13u ng=20   ; 2 um fingers keep its gate resistance low

.ends ttd_tap4

* ----------------------------------------------------------------------------
* Five main units (taps 4 to 7)
* ----------------------------------------------------------------------------

.subckt ttd_tap5 IN OUT VB SEL SENSE VDD VSS cd_side=10.27u

* select inverter
xmpi  selb SEL VDD VDD sg13_lv_pmos w=1u l=0.13u          ; logic only
xmni  selb SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; logic only

* bias pass, clamp and base resistor
xmpass bias selb VB VDD sg13_lv_pmos w=4u l=0.13u         ; 10 uA base current, under 1 mV drop
xmclmp bias selb VSS VSS sg13_lv_nmos w=1u l=0.13u        ; DC clamp only, R_B isolates it at RF
xrb   bias base VSS rppd w=0.5u l=9.35u                   ; 5 kohm = R_rep/6
xcd   IN base cap_cmim w={cd_side} l={cd_side}            ; C_D, trims tap gain between unit steps

* main units, each a separate Nx=1 instance for mismatch
xq1   coll base VSS VSS npn13G2 Nx=1                      ; 0.5 mA a unit
xq2   coll base VSS VSS npn13G2 Nx=1
xq3   coll base VSS VSS npn13G2 Nx=1
xq4   coll base VSS VSS npn13G2 Nx=1
xq5   coll base VSS VSS npn13G2 Nx=1                      ; offsets line loss of the later taps

* sense unit on the shared base
xqs   SENSE base VSS VSS npn13G2 Nx=1                     ; I_unit into the window

* cascode
xmcas OUT VDD coll VSS sg13_lv_nmos w=40u l=0.13u ng=20   ; 2 um fingers keep its gate resistance low

.ends ttd_tap5
