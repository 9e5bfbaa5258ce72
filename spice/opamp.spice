* ============================================================================
* opamp.spice    Two-stage Miller op-amp, NMOS input pair
* ============================================================================

.subckt opamp INP INN OUT VDD VSS cc_side=52u

* Self-bias
XRB   VDD  NB   VSS  rppd         w=0.5u l=370u        ; about 4 uA at 1.2 V, starts with the supply
XMB   NB   NB   VSS  VSS  sg13_lv_nmos w=2u  l=2u

* Input stage
XM5   TAIL NB   VSS  VSS  sg13_lv_nmos w=2u  l=2u      ; 4 uA tail, 0.1 V of V_DS at a 0.5 V input
XM1   D1   INN  TAIL VSS  sg13_lv_nmos w=8u  l=1u      ; weak inversion, low V_GS for the cold V-to-I input
XM2   X1   INP  TAIL VSS  sg13_lv_nmos w=8u  l=1u
XM3   D1   D1   VDD  VDD  sg13_lv_pmos w=4u  l=0.5u    ; low V_SG keeps M2 saturated at a 0.85 V input
XM4   X1   D1   VDD  VDD  sg13_lv_pmos w=4u  l=0.5u

* Output stage
XM6   OUT  X1   VDD  VDD  sg13_lv_pmos w=48u l=0.5u ng=12 ; 12 x M4 for 24 uA, no systematic offset
XM7   OUT  NB   VSS  VSS  sg13_lv_nmos w=12u l=2u ng=6 ; 6 x MB

* Miller compensation
XRZ   X1   XZ   VSS  rppd         w=1u   l=10u         ; 2.6 kohm, zero on the second pole
XCC   XZ   OUT       cap_cmim     w={cc_side} l={cc_side} ; 4 pF at 52 um, sized for the V-to-I loop gain of about 20

.ends opamp
