* ============================================================================
* yamuna_ttd.spice    Analog top of the 3-bit true-time delay
* ============================================================================

.include ../models/line_inductor.lib
.include ttd_tap.spice
.include ttd_core.spice
.include core_wires.spice
.include opamp.spice
.include ptat_bias.spice
.include window.spice

.subckt yamuna_ttd RF_IN RF_OUT SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 FLAG VDD VSS

* ----------------------------------------------------------------------------
* Input line, away from the ports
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

* lossy stretch, its resistors in the core
xli10 in9  inl10 line_inductor
xli11 in10 inl11 line_inductor
xli12 in11 inl12 line_inductor
xli13 in12 inl13 line_inductor
xli14 in13 inl14 line_inductor
xli15 in14 inl15 line_inductor
xli16 in15 inl16 line_inductor
xli17 in16 inl17 line_inductor
xli18 in17 inl18 line_inductor
xli19 in18 inl19 line_inductor

* ----------------------------------------------------------------------------
* Output line, back to the ports, four offset sections at its far end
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

* lossy stretch, its resistors in the core
xlo14 out13 outl14 line_inductor
xlo15 out14 outl15 line_inductor
xlo16 out15 outl16 line_inductor
xlo17 out16 outl17 line_inductor
xlo18 out17 outl18 line_inductor
xlo19 out18 outl19 line_inductor
xlo20 out19 outl20 line_inductor
xlo21 out20 outl21 line_inductor
xlo22 out21 outl22 line_inductor
xlo23 out22 outl23 line_inductor

* ----------------------------------------------------------------------------
* Core and its estimated wiring
* ----------------------------------------------------------------------------

xcore RF_IN in1 in2 in3 in4 in5 in6 in7 in8 in9 inl10 in10 inl11 in11 inl12
+ in12 inl13 in13 inl14 in14 inl15 in15 inl16 in16 inl17 in17 inl18 in18
+ inl19 in19
+ RF_OUT out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12
+ out13 outl14 out14 outl15 out15 outl16 out16 outl17 out17 outl18 out18
+ outl19 out19 outl20 out20 outl21 out21 outl22 out22 outl23 out23
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 vb sense VDD vddt1 vddt2 VSS
+ ttd_core

xwires in1 in2 in3 in4 in5 in6 in7 in8 in9
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 vb sense VDD vddt1 vddt2 VSS core_wires

* ----------------------------------------------------------------------------
* Bias and window
* ----------------------------------------------------------------------------

xbias  vb iref_lo iref_hi VDD VSS ptat_bias
xwin   sense iref_lo iref_hi FLAG VDD VSS window

.ends yamuna_ttd
