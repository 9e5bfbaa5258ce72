* ============================================================================
* core_wires.spice    Wire loads between the core and its pins
* ============================================================================

* The line nodes carry no estimate here, because the wiring inside the drawn
* core is extracted with it. The select lines and the bias and sense buses
* run outside the core, about 300 um of Metal2 at 0.1 fF/um for the buses.
* Each termination reaches the VDD pin by its own strap, which is also the
* only DC path of that termination.

.subckt core_wires IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9
+ OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VB SENSE VDD VDDT1 VDDT2 VSS

* select lines
xws0  SEL0  VSS cparasitic c=10f
xws1  SEL1  VSS cparasitic c=10f
xws2  SEL2  VSS cparasitic c=10f
xws3  SEL3  VSS cparasitic c=10f
xws4  SEL4  VSS cparasitic c=10f
xws5  SEL5  VSS cparasitic c=10f
xws6  SEL6  VSS cparasitic c=10f
xws7  SEL7  VSS cparasitic c=10f

* bias and sense buses
xwvb  VB    VSS cparasitic c=30f
xwsen SENSE VSS cparasitic c=30f

* termination straps
xst1  VDDT1 VDD Rparasitic r=0.2
xst2  VDDT2 VDD Rparasitic r=0.2

.ends core_wires
