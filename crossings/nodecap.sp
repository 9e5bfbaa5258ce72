Yamuna-Delay line node capacitance on the core alone
* ============================================================================
* nodecap.sp    Capacitance of every line node at 22 GHz
* ============================================================================

.include ../spice/yamuna_ttd.spice

* ----------------------------------------------------------------------------
* Supply, bias and select lines
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vground vss 0 0
vbias   vb 0 0.9
rst1    vddt1 vdd 0.2
rst2    vddt2 vdd 0.2
rsense  sense vdd 1k
vsel0   sel0 0 0
vsel1   sel1 0 0
vsel2   sel2 0 0
vsel3   sel3 0 0
vsel4   sel4 0 0
vsel5   sel5 0 0
vsel6   sel6 0 0
vsel7   sel7 0 0

* ----------------------------------------------------------------------------
* Line nodes
* ----------------------------------------------------------------------------

* Every line node is held at VDD, its DC level with all taps off, and all
* of them swing together. No AC current then flows between line nodes, so
* each source's current is its node's capacitance to everything else, and
* the series arms of the stretch drop out.
vin0    in0    0 dc {vdd} ac 1
vin1    in1    0 dc {vdd} ac 1
vin2    in2    0 dc {vdd} ac 1
vin3    in3    0 dc {vdd} ac 1
vin4    in4    0 dc {vdd} ac 1
vin5    in5    0 dc {vdd} ac 1
vin6    in6    0 dc {vdd} ac 1
vin7    in7    0 dc {vdd} ac 1
vin8    in8    0 dc {vdd} ac 1
vin9    in9    0 dc {vdd} ac 1
vlin10  inl10  0 dc {vdd} ac 1
vin10   in10   0 dc {vdd} ac 1
vlin11  inl11  0 dc {vdd} ac 1
vin11   in11   0 dc {vdd} ac 1
vlin12  inl12  0 dc {vdd} ac 1
vin12   in12   0 dc {vdd} ac 1
vlin13  inl13  0 dc {vdd} ac 1
vin13   in13   0 dc {vdd} ac 1
vlin14  inl14  0 dc {vdd} ac 1
vin14   in14   0 dc {vdd} ac 1
vlin15  inl15  0 dc {vdd} ac 1
vin15   in15   0 dc {vdd} ac 1
vlin16  inl16  0 dc {vdd} ac 1
vin16   in16   0 dc {vdd} ac 1
vlin17  inl17  0 dc {vdd} ac 1
vin17   in17   0 dc {vdd} ac 1
vlin18  inl18  0 dc {vdd} ac 1
vin18   in18   0 dc {vdd} ac 1
vlin19  inl19  0 dc {vdd} ac 1
vin19   in19   0 dc {vdd} ac 1
vout0   out0   0 dc {vdd} ac 1
vout1   out1   0 dc {vdd} ac 1
vout2   out2   0 dc {vdd} ac 1
vout3   out3   0 dc {vdd} ac 1
vout4   out4   0 dc {vdd} ac 1
vout5   out5   0 dc {vdd} ac 1
vout6   out6   0 dc {vdd} ac 1
vout7   out7   0 dc {vdd} ac 1
vout8   out8   0 dc {vdd} ac 1
vout9   out9   0 dc {vdd} ac 1
vout10  out10  0 dc {vdd} ac 1
vout11  out11  0 dc {vdd} ac 1
vout12  out12  0 dc {vdd} ac 1
vout13  out13  0 dc {vdd} ac 1
vlout14 outl14 0 dc {vdd} ac 1
vout14  out14  0 dc {vdd} ac 1
vlout15 outl15 0 dc {vdd} ac 1
vout15  out15  0 dc {vdd} ac 1
vlout16 outl16 0 dc {vdd} ac 1
vout16  out16  0 dc {vdd} ac 1
vlout17 outl17 0 dc {vdd} ac 1
vout17  out17  0 dc {vdd} ac 1
vlout18 outl18 0 dc {vdd} ac 1
vout18  out18  0 dc {vdd} ac 1
vlout19 outl19 0 dc {vdd} ac 1
vout19  out19  0 dc {vdd} ac 1
vlout20 outl20 0 dc {vdd} ac 1
vout20  out20  0 dc {vdd} ac 1
vlout21 outl21 0 dc {vdd} ac 1
vout21  out21  0 dc {vdd} ac 1
vlout22 outl22 0 dc {vdd} ac 1
vout22  out22  0 dc {vdd} ac 1
vlout23 outl23 0 dc {vdd} ac 1
vout23  out23  0 dc {vdd} ac 1

xcore in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 inl10 in10 inl11 in11 inl12
+ in12 inl13 in13 inl14 in14 inl15 in15 inl16 in16 inl17 in17 inl18 in18
+ inl19 in19 out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11
+ out12 out13 outl14 out14 outl15 out15 outl16 out16 outl17 out17 outl18
+ out18 outl19 out19 outl20 out20 outl21 out21 outl22 out22 outl23 out23
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vb sense vdd vddt1 vddt2 vss
+ ttd_core

.control
set num_threads=1
ac lin 1 22e9 22e9
let omega = 2*pi*22e9

* plain and tap nodes
foreach node in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
  let cap = -imag(i(v{$node}))/omega*1e15
  echo "c_$node = $&cap"
end

* stretch nodes, each with the line end of its series arm
foreach node in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23
  let cap = -imag(i(v{$node}) + i(vl{$node}))/omega*1e15
  echo "c_$node = $&cap"
end
.endc
.end
