* ============================================================================
* ptat_bias.spice    PTAT core, V-to-I stage, replica and window references
* ============================================================================

* loop = 1 opens the op-amp inputs of all three loops onto the nets
* AMP1_INP to AMP3_INN, where the loop testbench injects. It must stay 0 in
* the macro.
.subckt ptat_bias VB IREF_LO IREF_HI VDD VSS loop=0

* Unit currents over I_3
.param unit_ratio    = 9     ; tap unit, 0.48 mA, sets the window references
.param replica_ratio = 7     ; replica unit, 0.39 mA

* ----------------------------------------------------------------------------
* PTAT core
* ----------------------------------------------------------------------------

XP1   A     PG    VDD   VDD   sg13_lv_pmos w=8u   l=1u     ; 20 uA, 0.3 V of V_SD left at ss_cold
XP2   B     PG    VDD   VDD   sg13_lv_pmos w=8u   l=1u
XP3   PT    PG    VDD   VDD   sg13_lv_pmos w=8u   l=1u

XQ1a  A     A     VSS   VSS   npn13G2
XQ1b  A     A     VSS   VSS   npn13G2

XR1   B     C     VSS         rsil         w=0.5u l=197u   ; V_T ln(8) / 20 uA
XQ2a  C     C     VSS   VSS   npn13G2
XQ2b  C     C     VSS   VSS   npn13G2
XQ2c  C     C     VSS   VSS   npn13G2
XQ2d  C     C     VSS   VSS   npn13G2
XQ2e  C     C     VSS   VSS   npn13G2
XQ2f  C     C     VSS   VSS   npn13G2
XQ2g  C     C     VSS   VSS   npn13G2
XQ2h  C     C     VSS   VSS   npn13G2
XQ2i  C     C     VSS   VSS   npn13G2
XQ2j  C     C     VSS   VSS   npn13G2
XQ2k  C     C     VSS   VSS   npn13G2
XQ2l  C     C     VSS   VSS   npn13G2
XQ2m  C     C     VSS   VSS   npn13G2
XQ2n  C     C     VSS   VSS   npn13G2
XQ2o  C     C     VSS   VSS   npn13G2
XQ2p  C     C     VSS   VSS   npn13G2

.if (loop == 1)
XAMP1 AMP1_INP AMP1_INN PG VDD VSS opamp
.else
XAMP1 B     A     PG    VDD   VSS   opamp
.endif

* Start-up
* MS3 drives A, not B, because only the Q1 side turns the op-amp output down.
XMS1  SX    PG    VDD   VDD   sg13_lv_pmos w=2u    l=1u    ; 5 uA copy holds SX high once the core runs
XMS2  SX    VDD   VSS   VSS   sg13_lv_nmos w=0.15u l=20u   ; weak pull-down, under 1 uA
XMS3  A     SX    VDD   VDD   sg13_lv_pmos w=1u    l=0.5u  ; kick into Q1, off while SX is high

* PTAT voltage
XR2   PT    VSS   VSS         rsil         w=0.5u l=2050u  ; 0.6 V at 27 C, the V-to-I op-amp input

* ----------------------------------------------------------------------------
* V-to-I stage
* ----------------------------------------------------------------------------

.if (loop == 1)
XAMP2 AMP2_INP AMP2_INN PV VDD VSS opamp
.else
XAMP2 VI    PT    PV    VDD   VSS   opamp
.endif

XMV   VI    PV    VDD   VDD   sg13_lv_pmos w=8u   l=0.3u ng=8   ; I_3 = 58 uA, eight fingers
XR3   VI    VSS   VSS         rppd         w=1u   l=40.4u       ; V_PTAT / 58 uA, rppd to cancel the rsil tempco, short for S21 at ss_hot

* ----------------------------------------------------------------------------
* Replica and VB
* ----------------------------------------------------------------------------

* XAMP3 holds the replica collectors (RC) at VI, so XMR copies I_3 at the
* V_SD of XMV, and drives VB. The op-amp and the high-impedance RC node make
* two integrators in this loop. A 25 pF Miller capacitor and 2 pF on RC give
* it 60 degrees at every corner, at the cost of a slew-limited VB that
* settles 4 to 7 us after the supply.
*
* R_rep is twice the value that matches the base-current drop of a tap's
* R_B, so a tap runs about 1.2 times the replica's unit current at tt, and
* more where the HBT's base current is high. The base current rises with
* the kit's slow HBT corner and with temperature, where the emitter
* resistance and the junction capacitances cost gain, so the tap current
* makes up part of that loss. The window references follow unit_ratio, the
* tap's current, not the replica's.
XMR   RC    PV    VDD   VDD   sg13_lv_pmos w={2*replica_ratio*8u} l=0.3u ng={2*replica_ratio*8}   ; 2 replica units

.if (loop == 1)
XAMP3 AMP3_INP AMP3_INN VB VDD VSS opamp cc_side=130u
.else
XAMP3 RC    VI    VB    VDD   VSS   opamp cc_side=130u
.endif

XCRC  RC    VSS               cap_cmim     w=37u  l=37u         ; 2 pF, 4 pF left the replica loop 54 degrees at ff_hot with R_rep at 30 kohm
XMRS  RS    VSS   VB    VDD   sg13_lv_pmos w=4u   l=0.13u       ; same as the tap pass switch, always on
XRREP RS    RBASE VSS         rppd         w=0.5u l=57.16u      ; 30 kohm = R_B (N+1), twice the drop-matched value
XQRa  RC    RBASE VSS   VSS   npn13G2
XQRb  RC    RBASE VSS   VSS   npn13G2

* ----------------------------------------------------------------------------
* Window references
* ----------------------------------------------------------------------------

* The window senses at 1/40 of the sense current, so its references are
* 0.5 and 1.5 times I_unit / 40.
XML   NL    PV    VDD   VDD   sg13_lv_pmos w={0.1*unit_ratio*1u} l=0.3u ng=1
XMLD  NL    NL    VSS   VSS   sg13_lv_nmos w=1u   l=2u
XMLO  IREF_LO NL  VSS   VSS   sg13_lv_nmos w=1u   l=2u

XMH   NH    PV    VDD   VDD   sg13_lv_pmos w={0.3*unit_ratio*1u} l=0.3u ng=3
XMHD  NH    NH    VSS   VSS   sg13_lv_nmos w=3u   l=2u ng=3
XMHO  IREF_HI NH  VSS   VSS   sg13_lv_nmos w=3u   l=2u ng=3

* Operating point seed
* Newton loses the V-to-I loop from a zero start at several corners, so its
* inputs are seeded. The transient settles to the same point unaided.
.nodeset v(VI)=0.6 v(PT)=0.6 v(A)=0.73 v(B)=0.73 v(C)=0.67 v(PG)=0.6 v(PV)=0.62 v(RC)=0.6 v(VB)=0.86 v(RS)=0.86 v(RBASE)=0.84

.ends ptat_bias
