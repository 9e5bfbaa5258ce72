* ============================================================================
* window.spice    Sense-current window comparator with FLAG output
* ============================================================================

.subckt window SENSE IREF_LO IREF_HI FLAG VDD VSS

* Sense diode and copies
XMSD  SENSE SENSE VDD   VDD   sg13_lv_pmos w=160u l=0.5u ng=40   ; 40 units, 12.5 uA a unit at 0.5 mA
XMCL  IREF_LO SENSE VDD VDD   sg13_lv_pmos w=4u   l=0.5u         ; I_sense / 40 against the IREF_LO sink
XMCH  IREF_HI SENSE VDD VDD   sg13_lv_pmos w=4u   l=0.5u         ; I_sense / 40 against the IREF_HI sink

* Comparators and squaring
* The reference sinks sit in the bias block, so IREF_LO and IREF_HI are the
* comparator nodes themselves.
XIN1  CLB   IREF_LO  VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u
XIP1  CLB   IREF_LO  VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XIN2  CHB   IREF_HI  VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u
XIP2  CHB   IREF_HI  VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XIN3  CHS   CHB   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u
XIP3  CHS   CHB   VDD   VDD   sg13_lv_pmos w=1u   l=0.13u

* FLAG high between the two trips
XNA   FLAG  CLB   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u
XNB   FLAG  CHS   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u
XPA   FLAG  CLB   NOR1  VDD   sg13_lv_pmos w=2u   l=0.13u        ; series pair, twice the inverter width
XPB   NOR1  CHS   VDD   VDD   sg13_lv_pmos w=2u   l=0.13u

.ends window
