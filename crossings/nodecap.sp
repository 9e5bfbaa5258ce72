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
vlin20  inl20  0 dc {vdd} ac 1
vin20   in20   0 dc {vdd} ac 1
vlin21  inl21  0 dc {vdd} ac 1
vin21   in21   0 dc {vdd} ac 1
vlin22  inl22  0 dc {vdd} ac 1
vin22   in22   0 dc {vdd} ac 1
vlin23  inl23  0 dc {vdd} ac 1
vin23   in23   0 dc {vdd} ac 1
vlin24  inl24  0 dc {vdd} ac 1
vin24   in24   0 dc {vdd} ac 1
vlin25  inl25  0 dc {vdd} ac 1
vin25   in25   0 dc {vdd} ac 1
vlin26  inl26  0 dc {vdd} ac 1
vin26   in26   0 dc {vdd} ac 1
vlin27  inl27  0 dc {vdd} ac 1
vin27   in27   0 dc {vdd} ac 1
vlin28  inl28  0 dc {vdd} ac 1
vin28   in28   0 dc {vdd} ac 1
vlin29  inl29  0 dc {vdd} ac 1
vin29   in29   0 dc {vdd} ac 1
vlin30  inl30  0 dc {vdd} ac 1
vin30   in30   0 dc {vdd} ac 1
vlin31  inl31  0 dc {vdd} ac 1
vin31   in31   0 dc {vdd} ac 1
vlin32  inl32  0 dc {vdd} ac 1
vin32   in32   0 dc {vdd} ac 1
vlin33  inl33  0 dc {vdd} ac 1
vin33   in33   0 dc {vdd} ac 1
vlin34  inl34  0 dc {vdd} ac 1
vin34   in34   0 dc {vdd} ac 1
vlin35  inl35  0 dc {vdd} ac 1
vin35   in35   0 dc {vdd} ac 1
vlin36  inl36  0 dc {vdd} ac 1
vin36   in36   0 dc {vdd} ac 1
vlin37  inl37  0 dc {vdd} ac 1
vin37   in37   0 dc {vdd} ac 1
vlin38  inl38  0 dc {vdd} ac 1
vin38   in38   0 dc {vdd} ac 1
vlin39  inl39  0 dc {vdd} ac 1
vin39   in39   0 dc {vdd} ac 1
vlin40  inl40  0 dc {vdd} ac 1
vin40   in40   0 dc {vdd} ac 1
vlin41  inl41  0 dc {vdd} ac 1
vin41   in41   0 dc {vdd} ac 1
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
vlout24 outl24 0 dc {vdd} ac 1
vout24  out24  0 dc {vdd} ac 1
vlout25 outl25 0 dc {vdd} ac 1
vout25  out25  0 dc {vdd} ac 1
vlout26 outl26 0 dc {vdd} ac 1
vout26  out26  0 dc {vdd} ac 1
vlout27 outl27 0 dc {vdd} ac 1
vout27  out27  0 dc {vdd} ac 1
vlout28 outl28 0 dc {vdd} ac 1
vout28  out28  0 dc {vdd} ac 1
vlout29 outl29 0 dc {vdd} ac 1
vout29  out29  0 dc {vdd} ac 1
vlout30 outl30 0 dc {vdd} ac 1
vout30  out30  0 dc {vdd} ac 1
vlout31 outl31 0 dc {vdd} ac 1
vout31  out31  0 dc {vdd} ac 1
vlout32 outl32 0 dc {vdd} ac 1
vout32  out32  0 dc {vdd} ac 1
vlout33 outl33 0 dc {vdd} ac 1
vout33  out33  0 dc {vdd} ac 1
vlout34 outl34 0 dc {vdd} ac 1
vout34  out34  0 dc {vdd} ac 1
vlout35 outl35 0 dc {vdd} ac 1
vout35  out35  0 dc {vdd} ac 1
vlout36 outl36 0 dc {vdd} ac 1
vout36  out36  0 dc {vdd} ac 1
vlout37 outl37 0 dc {vdd} ac 1
vout37  out37  0 dc {vdd} ac 1
vlout38 outl38 0 dc {vdd} ac 1
vout38  out38  0 dc {vdd} ac 1
vlout39 outl39 0 dc {vdd} ac 1
vout39  out39  0 dc {vdd} ac 1
vlout40 outl40 0 dc {vdd} ac 1
vout40  out40  0 dc {vdd} ac 1
vlout41 outl41 0 dc {vdd} ac 1
vout41  out41  0 dc {vdd} ac 1
vlout42 outl42 0 dc {vdd} ac 1
vout42  out42  0 dc {vdd} ac 1
vlout43 outl43 0 dc {vdd} ac 1
vout43  out43  0 dc {vdd} ac 1
vlout44 outl44 0 dc {vdd} ac 1
vout44  out44  0 dc {vdd} ac 1
vlout45 outl45 0 dc {vdd} ac 1
vout45  out45  0 dc {vdd} ac 1

xcore in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 out0 out1 out2 out3 out4 out5
+ out6 out7 out8 out9 out10 out11 out12 out13 sel0 sel1 sel2 sel3 sel4 sel5
+ sel6 sel7 vb sense vdd vddt1 vddt2 vss inl10 in10 inl11 in11 inl12 in12
+ inl13 in13 inl14 in14 inl15 in15 inl16 in16 inl17 in17 inl18 in18 inl19 in19
+ inl20 in20 inl21 in21 inl22 in22 inl23 in23 inl24 in24 inl25 in25 inl26 in26
+ inl27 in27 inl28 in28 inl29 in29 inl30 in30 inl31 in31 inl32 in32 inl33 in33
+ inl34 in34 inl35 in35 inl36 in36 inl37 in37 inl38 in38 inl39 in39 inl40 in40
+ inl41 in41 outl14 out14 outl15 out15 outl16 out16 outl17 out17 outl18 out18
+ outl19 out19 outl20 out20 outl21 out21 outl22 out22 outl23 out23 outl24
+ out24 outl25 out25 outl26 out26 outl27 out27 outl28 out28 outl29 out29
+ outl30 out30 outl31 out31 outl32 out32 outl33 out33 outl34 out34 outl35
+ out35 outl36 out36 outl37 out37 outl38 out38 outl39 out39 outl40 out40
+ outl41 out41 outl42 out42 outl43 out43 outl44 out44 outl45 out45 ttd_core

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
foreach node in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31 in32 in33 in34 in35 in36 in37 in38 in39 in40 in41 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30 out31 out32 out33 out34 out35 out36 out37 out38 out39 out40 out41 out42 out43 out44 out45
  let cap = -imag(i(v{$node}) + i(vl{$node}))/omega*1e15
  echo "c_$node = $&cap"
end
.endc
.end
