* ============================================================================
* core_wires.spice    Estimated wire loads of the undrawn core
* ============================================================================

* The drawn core replaces this block with its extracted wiring. Line nodes
* take 4 fF each for the tap stub and the shunt feed. The bias and sense
* buses run the length of the eight taps (about 300 um of Metal2 at
* 0.1 fF/um). Each termination reaches the VDD pin by its own strap.

.subckt core_wires IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9
+ OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VB SENSE VDD VDDT1 VDDT2 VSS

* input line nodes
xwi1  IN1   VSS cparasitic c=4f
xwi2  IN2   VSS cparasitic c=4f
xwi3  IN3   VSS cparasitic c=4f
xwi4  IN4   VSS cparasitic c=4f
xwi5  IN5   VSS cparasitic c=4f
xwi6  IN6   VSS cparasitic c=4f
xwi7  IN7   VSS cparasitic c=4f
xwi8  IN8   VSS cparasitic c=4f
xwi9  IN9   VSS cparasitic c=4f

* output line nodes
xwo1  OUT1  VSS cparasitic c=4f
xwo2  OUT2  VSS cparasitic c=4f
xwo3  OUT3  VSS cparasitic c=4f
xwo4  OUT4  VSS cparasitic c=4f
xwo5  OUT5  VSS cparasitic c=4f
xwo6  OUT6  VSS cparasitic c=4f
xwo7  OUT7  VSS cparasitic c=4f
xwo8  OUT8  VSS cparasitic c=4f
xwo9  OUT9  VSS cparasitic c=4f
xwo10 OUT10 VSS cparasitic c=4f
xwo11 OUT11 VSS cparasitic c=4f
xwo12 OUT12 VSS cparasitic c=4f
xwo13 OUT13 VSS cparasitic c=4f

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
