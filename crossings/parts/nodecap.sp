Yamuna-Delay line node capacitance, every state
* ============================================================================
* nodecap.sp    Capacitance of every line node, neighbours held
* ============================================================================

.include yamuna_open.spice

* ----------------------------------------------------------------------------
* Supply, ports and select lines as in the sparam testbench
* ----------------------------------------------------------------------------

vsupply supply 0 {vdd}
lpin    supply vdd_pin 1n
rpin    vdd_pin vdd 0.1
vground vss 0 0

vport1 p1 0 dc 0
rport1 p1 p1r 50
cport1 p1r rf_in 10p
vport2 p2 0 dc 0
rport2 p2 p2r 50
cport2 p2r rf_out 10p

.param s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0
vsel0 sel0_drv 0 {s0*vdd}
vsel1 sel1_drv 0 {s1*vdd}
vsel2 sel2_drv 0 {s2*vdd}
vsel3 sel3_drv 0 {s3*vdd}
vsel4 sel4_drv 0 {s4*vdd}
vsel5 sel5_drv 0 {s5*vdd}
vsel6 sel6_drv 0 {s6*vdd}
vsel7 sel7_drv 0 {s7*vdd}
rsel0 sel0_drv sel0 200
rsel1 sel1_drv sel1 200
rsel2 sel2_drv sel2 200
rsel3 sel3_drv sel3 200
rsel4 sel4_drv sel4 200
rsel5 sel5_drv sel5 200
rsel6 sel6_drv sel6 200
rsel7 sel7_drv sel7 200
cflag flag vss 5f

xdut rf_in rf_out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 flag vdd vss in1
+ in2 in3 in4 in5 in6 in7 in8 in9 inl10 in10 inl11 in11 inl12 in12 inl13
+ in13 inl14 in14 inl15 in15 inl16 in16 inl17 in17 inl18 in18 inl19 in19
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
+ outl14 out14 outl15 out15 outl16 out16 outl17 out17 outl18 out18 outl19
+ out19 outl20 out20 outl21 out21 outl22 out22 outl23 out23 vddt1 vddt2
+ vddt1 vddt2 yamuna_open
* stretch inductors as built
xli10 in9 inl10 line_inductor
xli11 in10 inl11 line_inductor
xli12 in11 inl12 line_inductor
xli13 in12 inl13 line_inductor
xli14 in13 inl14 line_inductor
xli15 in14 inl15 line_inductor
xli16 in15 inl16 line_inductor
xli17 in16 inl17 line_inductor
xli18 in17 inl18 line_inductor
xli19 in18 inl19 line_inductor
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
* Holds
* ----------------------------------------------------------------------------

* Each line node returns to AC ground through 1 nF, which leaves the
* operating point as it is. A larger hold would keep the line near 0 V
* through the 1 us ramp of a transient operating point. One line at a time is driven, every node of it
* at 1 V, so a node's current is its capacitance to everything but its own
* line, the held other line included. The 10 pF port capacitors are
* driven from a 50 ohm source like the sparam ports.
.param din=1 dout=0
ch_rf_in  rf_in  h_rf_in  1n
vh_rf_in  h_rf_in  0 dc 0 ac {din}
ch_in1    in1    h_in1    1n
vh_in1    h_in1    0 dc 0 ac {din}
ch_in2    in2    h_in2    1n
vh_in2    h_in2    0 dc 0 ac {din}
ch_in3    in3    h_in3    1n
vh_in3    h_in3    0 dc 0 ac {din}
ch_in4    in4    h_in4    1n
vh_in4    h_in4    0 dc 0 ac {din}
ch_in5    in5    h_in5    1n
vh_in5    h_in5    0 dc 0 ac {din}
ch_in6    in6    h_in6    1n
vh_in6    h_in6    0 dc 0 ac {din}
ch_in7    in7    h_in7    1n
vh_in7    h_in7    0 dc 0 ac {din}
ch_in8    in8    h_in8    1n
vh_in8    h_in8    0 dc 0 ac {din}
ch_in9    in9    h_in9    1n
vh_in9    h_in9    0 dc 0 ac {din}
ch_inl10  inl10  h_inl10  1n
vh_inl10  h_inl10  0 dc 0 ac {din}
ch_in10   in10   h_in10   1n
vh_in10   h_in10   0 dc 0 ac {din}
ch_inl11  inl11  h_inl11  1n
vh_inl11  h_inl11  0 dc 0 ac {din}
ch_in11   in11   h_in11   1n
vh_in11   h_in11   0 dc 0 ac {din}
ch_inl12  inl12  h_inl12  1n
vh_inl12  h_inl12  0 dc 0 ac {din}
ch_in12   in12   h_in12   1n
vh_in12   h_in12   0 dc 0 ac {din}
ch_inl13  inl13  h_inl13  1n
vh_inl13  h_inl13  0 dc 0 ac {din}
ch_in13   in13   h_in13   1n
vh_in13   h_in13   0 dc 0 ac {din}
ch_inl14  inl14  h_inl14  1n
vh_inl14  h_inl14  0 dc 0 ac {din}
ch_in14   in14   h_in14   1n
vh_in14   h_in14   0 dc 0 ac {din}
ch_inl15  inl15  h_inl15  1n
vh_inl15  h_inl15  0 dc 0 ac {din}
ch_in15   in15   h_in15   1n
vh_in15   h_in15   0 dc 0 ac {din}
ch_inl16  inl16  h_inl16  1n
vh_inl16  h_inl16  0 dc 0 ac {din}
ch_in16   in16   h_in16   1n
vh_in16   h_in16   0 dc 0 ac {din}
ch_inl17  inl17  h_inl17  1n
vh_inl17  h_inl17  0 dc 0 ac {din}
ch_in17   in17   h_in17   1n
vh_in17   h_in17   0 dc 0 ac {din}
ch_inl18  inl18  h_inl18  1n
vh_inl18  h_inl18  0 dc 0 ac {din}
ch_in18   in18   h_in18   1n
vh_in18   h_in18   0 dc 0 ac {din}
ch_inl19  inl19  h_inl19  1n
vh_inl19  h_inl19  0 dc 0 ac {din}
ch_in19   in19   h_in19   1n
vh_in19   h_in19   0 dc 0 ac {din}
ch_rf_out rf_out h_rf_out 1n
vh_rf_out h_rf_out 0 dc 0 ac {dout}
ch_out1   out1   h_out1   1n
vh_out1   h_out1   0 dc 0 ac {dout}
ch_out2   out2   h_out2   1n
vh_out2   h_out2   0 dc 0 ac {dout}
ch_out3   out3   h_out3   1n
vh_out3   h_out3   0 dc 0 ac {dout}
ch_out4   out4   h_out4   1n
vh_out4   h_out4   0 dc 0 ac {dout}
ch_out5   out5   h_out5   1n
vh_out5   h_out5   0 dc 0 ac {dout}
ch_out6   out6   h_out6   1n
vh_out6   h_out6   0 dc 0 ac {dout}
ch_out7   out7   h_out7   1n
vh_out7   h_out7   0 dc 0 ac {dout}
ch_out8   out8   h_out8   1n
vh_out8   h_out8   0 dc 0 ac {dout}
ch_out9   out9   h_out9   1n
vh_out9   h_out9   0 dc 0 ac {dout}
ch_out10  out10  h_out10  1n
vh_out10  h_out10  0 dc 0 ac {dout}
ch_out11  out11  h_out11  1n
vh_out11  h_out11  0 dc 0 ac {dout}
ch_out12  out12  h_out12  1n
vh_out12  h_out12  0 dc 0 ac {dout}
ch_out13  out13  h_out13  1n
vh_out13  h_out13  0 dc 0 ac {dout}
ch_outl14 outl14 h_outl14 1n
vh_outl14 h_outl14 0 dc 0 ac {dout}
ch_out14  out14  h_out14  1n
vh_out14  h_out14  0 dc 0 ac {dout}
ch_outl15 outl15 h_outl15 1n
vh_outl15 h_outl15 0 dc 0 ac {dout}
ch_out15  out15  h_out15  1n
vh_out15  h_out15  0 dc 0 ac {dout}
ch_outl16 outl16 h_outl16 1n
vh_outl16 h_outl16 0 dc 0 ac {dout}
ch_out16  out16  h_out16  1n
vh_out16  h_out16  0 dc 0 ac {dout}
ch_outl17 outl17 h_outl17 1n
vh_outl17 h_outl17 0 dc 0 ac {dout}
ch_out17  out17  h_out17  1n
vh_out17  h_out17  0 dc 0 ac {dout}
ch_outl18 outl18 h_outl18 1n
vh_outl18 h_outl18 0 dc 0 ac {dout}
ch_out18  out18  h_out18  1n
vh_out18  h_out18  0 dc 0 ac {dout}
ch_outl19 outl19 h_outl19 1n
vh_outl19 h_outl19 0 dc 0 ac {dout}
ch_out19  out19  h_out19  1n
vh_out19  h_out19  0 dc 0 ac {dout}
ch_outl20 outl20 h_outl20 1n
vh_outl20 h_outl20 0 dc 0 ac {dout}
ch_out20  out20  h_out20  1n
vh_out20  h_out20  0 dc 0 ac {dout}
ch_outl21 outl21 h_outl21 1n
vh_outl21 h_outl21 0 dc 0 ac {dout}
ch_out21  out21  h_out21  1n
vh_out21  h_out21  0 dc 0 ac {dout}
ch_outl22 outl22 h_outl22 1n
vh_outl22 h_outl22 0 dc 0 ac {dout}
ch_out22  out22  h_out22  1n
vh_out22  h_out22  0 dc 0 ac {dout}
ch_outl23 outl23 h_outl23 1n
vh_outl23 h_outl23 0 dc 0 ac {dout}
ch_out23  out23  h_out23  1n
vh_out23  h_out23  0 dc 0 ac {dout}
.option keepopinfo gminsteps=1 srcsteps=1 itl2=200 gminfactor=100

.control
set num_threads=1
set in_nodes = ( rf_in in1 in2 in3 in4 in5 in6 in7 in8 in9 inl10 in10 inl11 in11 inl12 in12 inl13 in13 inl14 in14 inl15 in15 inl16 in16 inl17 in17 inl18 in18 inl19 in19 )
set out_nodes = ( rf_out out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 outl14 out14 outl15 out15 outl16 out16 outl17 out17 outl18 out18 outl19 out19 outl20 out20 outl21 out21 outl22 out22 outl23 out23 )

* Capacitance in fF at 22 GHz, from the imaginary part of each hold's
* current
foreach state 0 1 2 3 4 5 6 7 off
  alterparam s0=0
  alterparam s1=0
  alterparam s2=0
  alterparam s3=0
  alterparam s4=0
  alterparam s5=0
  alterparam s6=0
  alterparam s7=0
  strcmp differs $state off
  if $differs ne 0
    alterparam s$state=1
  end

  alterparam din=1
  alterparam dout=0
  reset
  ac lin 1 22e9 22e9
  foreach node $in_nodes
    let c = -imag(i(vh_$node))/(2*pi*22e9)*1e15
    echo c_{$node}_$state = $&c
  end

  alterparam din=0
  alterparam dout=1
  reset
  ac lin 1 22e9 22e9
  foreach node $out_nodes
    let c = -imag(i(vh_$node))/(2*pi*22e9)*1e15
    echo c_{$node}_$state = $&c
  end
end
.endc
