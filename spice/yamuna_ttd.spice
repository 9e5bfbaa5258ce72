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
xli20 in19 inl20 line_inductor
xli21 in20 inl21 line_inductor
xli22 in21 inl22 line_inductor
xli23 in22 inl23 line_inductor
xli24 in23 inl24 line_inductor
xli25 in24 inl25 line_inductor
xli26 in25 inl26 line_inductor
xli27 in26 inl27 line_inductor
xli28 in27 inl28 line_inductor
xli29 in28 inl29 line_inductor
xli30 in29 inl30 line_inductor
xli31 in30 inl31 line_inductor
xli32 in31 inl32 line_inductor
xli33 in32 inl33 line_inductor
xli34 in33 inl34 line_inductor
xli35 in34 inl35 line_inductor
xli36 in35 inl36 line_inductor
xli37 in36 inl37 line_inductor
xli38 in37 inl38 line_inductor
xli39 in38 inl39 line_inductor
xli40 in39 inl40 line_inductor
xli41 in40 inl41 line_inductor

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
xlo24 out23 outl24 line_inductor
xlo25 out24 outl25 line_inductor
xlo26 out25 outl26 line_inductor
xlo27 out26 outl27 line_inductor
xlo28 out27 outl28 line_inductor
xlo29 out28 outl29 line_inductor
xlo30 out29 outl30 line_inductor
xlo31 out30 outl31 line_inductor
xlo32 out31 outl32 line_inductor
xlo33 out32 outl33 line_inductor
xlo34 out33 outl34 line_inductor
xlo35 out34 outl35 line_inductor
xlo36 out35 outl36 line_inductor
xlo37 out36 outl37 line_inductor
xlo38 out37 outl38 line_inductor
xlo39 out38 outl39 line_inductor
xlo40 out39 outl40 line_inductor
xlo41 out40 outl41 line_inductor
xlo42 out41 outl42 line_inductor
xlo43 out42 outl43 line_inductor
xlo44 out43 outl44 line_inductor
xlo45 out44 outl45 line_inductor

* ----------------------------------------------------------------------------
* Core and its estimated wiring
* ----------------------------------------------------------------------------

* The core's supply and control ports come ahead of its stretch ports,
* because ngspice takes the 100th and later nodes of a subcircuit call for
* parameters where they bear a parameter's name, and VDD would become the
* testbench's vdd.
xcore RF_IN in1 in2 in3 in4 in5 in6 in7 in8 in9
+ RF_OUT out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 vb sense VDD vddt1 vddt2 VSS
+ inl10 in10 inl11 in11 inl12 in12 inl13 in13 inl14 in14 inl15 in15 inl16 in16
+ inl17 in17 inl18 in18 inl19 in19 inl20 in20 inl21 in21 inl22 in22 inl23 in23
+ inl24 in24 inl25 in25 inl26 in26 inl27 in27 inl28 in28 inl29 in29 inl30 in30
+ inl31 in31 inl32 in32 inl33 in33 inl34 in34 inl35 in35 inl36 in36 inl37 in37
+ inl38 in38 inl39 in39 inl40 in40 inl41 in41
+ outl14 out14 outl15 out15 outl16 out16 outl17 out17 outl18 out18 outl19 out19
+ outl20 out20 outl21 out21 outl22 out22 outl23 out23 outl24 out24 outl25 out25
+ outl26 out26 outl27 out27 outl28 out28 outl29 out29 outl30 out30 outl31 out31
+ outl32 out32 outl33 out33 outl34 out34 outl35 out35 outl36 out36 outl37 out37
+ outl38 out38 outl39 out39 outl40 out40 outl41 out41 outl42 out42 outl43 out43
+ outl44 out44 outl45 out45 ttd_core

xwires in1 in2 in3 in4 in5 in6 in7 in8 in9
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 vb sense VDD vddt1 vddt2 VSS core_wires

* ----------------------------------------------------------------------------
* Bias and window
* ----------------------------------------------------------------------------

xbias  vb iref_lo iref_hi VDD VSS ptat_bias
xwin   sense iref_lo iref_hi FLAG VDD VSS window

.ends yamuna_ttd
