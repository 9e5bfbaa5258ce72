* ============================================================================
* yamuna_open.spice    Analog top with the stretch inductors left out
* ============================================================================

.include ../../models/line_inductor.lib
.include ../../spice/ttd_tap.spice
.include ../../spice/ttd_core.spice
.include ../../spice/core_wires.spice
.include ../../spice/opamp.spice
.include ../../spice/ptat_bias.spice
.include ../../spice/window.spice

* The same top as the product's, except that the stretch inductors are left
* to the testbench and every line node is a port, so that a testbench can
* hold, load or bypass any node from outside. The termination straps have
* their own ports (strap1, strap2), which a testbench ties to vddt1 and
* vddt2 to rebuild the product's top.

.subckt yamuna_open RF_IN RF_OUT SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 FLAG
+ VDD VSS
+ in1 in2 in3 in4 in5 in6 in7 in8 in9
+ inl10 in10 inl11 in11 inl12 in12 inl13 in13 inl14 in14 inl15 in15 inl16 in16
+ inl17 in17 inl18 in18 inl19 in19
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
+ outl14 out14 outl15 out15 outl16 out16 outl17 out17 outl18 out18 outl19
+ out19 outl20 out20 outl21 out21 outl22 out22 outl23 out23
+ vddt1 vddt2 strap1 strap2

* ----------------------------------------------------------------------------
* Input line up to IN9
* ----------------------------------------------------------------------------

xli1 RF_IN in1 line_inductor
xli2 in1   in2 line_inductor
xli3 in2   in3 line_inductor
xli4 in3   in4 line_inductor
xli5 in4   in5 line_inductor
xli6 in5   in6 line_inductor
xli7 in6   in7 line_inductor
xli8 in7   in8 line_inductor
xli9 in8   in9 line_inductor

* ----------------------------------------------------------------------------
* Output line up to OUT13
* ----------------------------------------------------------------------------

xlo1  RF_OUT out1  line_inductor
xlo2  out1   out2  line_inductor
xlo3  out2   out3  line_inductor
xlo4  out3   out4  line_inductor
xlo5  out4   out5  line_inductor
xlo6  out5   out6  line_inductor
xlo7  out6   out7  line_inductor
xlo8  out7   out8  line_inductor
xlo9  out8   out9  line_inductor
xlo10 out9   out10 line_inductor
xlo11 out10  out11 line_inductor
xlo12 out11  out12 line_inductor
xlo13 out12  out13 line_inductor

* ----------------------------------------------------------------------------
* Core and its estimated wiring
* ----------------------------------------------------------------------------

xcore RF_IN in1 in2 in3 in4 in5 in6 in7 in8 in9 inl10 in10 inl11 in11 inl12
+ in12 inl13 in13 inl14 in14 inl15 in15 inl16 in16 inl17 in17 inl18 in18
+ inl19 in19
+ RF_OUT out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
+ outl14 out14 outl15 out15 outl16 out16 outl17 out17 outl18 out18 outl19
+ out19 outl20 out20 outl21 out21 outl22 out22 outl23 out23
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 vb sense VDD vddt1 vddt2 VSS ttd_core

xwires in1 in2 in3 in4 in5 in6 in7 in8 in9
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 vb sense VDD strap1 strap2 VSS core_wires

* ----------------------------------------------------------------------------
* Bias and window
* ----------------------------------------------------------------------------

xbias  vb iref_lo iref_hi VDD VSS ptat_bias
xwin   sense iref_lo iref_hi FLAG VDD VSS window

.ends yamuna_open
