Yamuna-Delay S-parameters, node mix and far-end resistors typical, ss_bcs
* ============================================================================
* sparam_mixr_ss_bcs.sp    Node mix at typical, far-end R at tt, ss_bcs
* ============================================================================

* Written by crossings/parts/decks.tcl, not edited by hand

.include yamuna_open.spice

* ----------------------------------------------------------------------------
* Supply through the pin model
* ----------------------------------------------------------------------------

vsupply supply 0 {vdd}
lpin    supply vdd_pin 1n
rpin    vdd_pin vdd 0.1
vground vss 0 0

* ----------------------------------------------------------------------------
* Port fixture: 50 ohm ports, 10 pF series coupling
* ----------------------------------------------------------------------------

vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
cport1 p1 rf_in 10p
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
cport2 p2 rf_out 10p

* ----------------------------------------------------------------------------
* Select lines and flag load
* ----------------------------------------------------------------------------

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
+ fvddt1 fvddt2 yamuna_open

* ----------------------------------------------------------------------------
* Node mix at typical, far-end resistors at tt
* ----------------------------------------------------------------------------

* Tap nodes at ss_bcs move by 0.9911 on the input line and 0.9766 on the
* output line against tt. The plain nodes are brought to the same factor,
* and the fixed far ends hold the typical arms with node capacitances of
* tt moved by that factor. The core's VDDT nodes keep only a DC tie.
cmix_in9    in9    vss 4.3518f
cmix_out9   out9   vss 3.6221f
cmix_out10  out10  vss 3.6167f
cmix_out11  out11  vss 3.6166f
cmix_out12  out12  vss 3.6166f
cmix_out13  out13  vss 3.6188f
rtie1 vddt1 vdd 1meg
rtie2 vddt2 vdd 1meg

xli10 in9 finl10 line_inductor
rfsi10 finl10  fin10   2.3014   ; series arm
rfgi10 fin10   fvddt1  719.146  ; shunt arm
cfli10 finl10  vss     19.6265f ; arm head, tt, moved like the taps
cfni10 fin10   vss     32.7099f ; node, tt, moved like the taps
xfli11 fin10 finl11  line_inductor
rfsi11 finl11  fin11   3.00182  ; series arm
rfgi11 fin11   fvddt1  599.348  ; shunt arm
cfli11 finl11  vss     15.1465f ; arm head, tt, moved like the taps
cfni11 fin11   vss     37.0753f ; node, tt, moved like the taps
xfli12 fin11 finl12  line_inductor
rfsi12 finl12  fin12   4.00188  ; series arm
rfgi12 fin12   fvddt1  483.747  ; shunt arm
cfli12 finl12  vss     11.4957f ; arm head, tt, moved like the taps
cfni12 fin12   vss     40.8756f ; node, tt, moved like the taps
xfli13 fin12 finl13  line_inductor
rfsi13 finl13  fin13   5.00215  ; series arm
rfgi13 fin13   fvddt1  404.11   ; shunt arm
cfli13 finl13  vss     9.2949f  ; arm head, tt, moved like the taps
cfni13 fin13   vss     43.1709f ; node, tt, moved like the taps
xfli14 fin13 finl14  line_inductor
rfsi14 finl14  fin14   6.00295  ; series arm
rfgi14 fin14   fvddt1  347.593  ; shunt arm
cfli14 finl14  vss     7.8275f  ; arm head, tt, moved like the taps
cfni14 fin14   vss     44.6922f ; node, tt, moved like the taps
xfli15 fin14 finl15  line_inductor
rfsi15 finl15  fin15   7.00281  ; series arm
rfgi15 fin15   fvddt1  306.421  ; shunt arm
cfli15 finl15  vss     6.7806f  ; arm head, tt, moved like the taps
cfni15 fin15   vss     45.9314f ; node, tt, moved like the taps
xfli16 fin15 finl16  line_inductor
rfsi16 finl16  fin16   8.0025   ; series arm
rfgi16 fin16   fvddt1  272.826  ; shunt arm
cfli16 finl16  vss     5.9972f  ; arm head, tt, moved like the taps
cfni16 fin16   vss     46.7015f ; node, tt, moved like the taps
xfli17 fin16 finl17  line_inductor
rfsi17 finl17  fin17   9.00337  ; series arm
rfgi17 fin17   fvddt1  245.691  ; shunt arm
cfli17 finl17  vss     5.3852f  ; arm head, tt, moved like the taps
cfni17 fin17   vss     47.3151f ; node, tt, moved like the taps
xfli18 fin17 finl18  line_inductor
rfsi18 finl18  fin18   10.0024  ; series arm
rfgi18 fin18   fvddt1  223.725  ; shunt arm
cfli18 finl18  vss     4.8965f  ; arm head, tt, moved like the taps
cfni18 fin18   vss     48.0309f ; node, tt, moved like the taps
xfli19 fin18 finl19  line_inductor
rfsi19 finl19  fin19   11.0033  ; series arm
rfgi19 fin19   fvddt1  409.248  ; shunt arm
cfli19 finl19  vss     4.4132f  ; arm head, tt, moved like the taps
cfni19 fin19   vss     31.3995f ; node, tt, moved like the taps
rfpai   fin19   fpadi   26.4067  ; pad series arm
rfpbi   fpadi   fendi   26.4067  ; pad series arm
rfpsi   fpadi   fvddt1  35.9297  ; pad shunt arm
rfdi    fendi   fvddt1  50.1357  ; rsil termination
cfpi    fpadi   vss     14.0f    ; pad node, arms and wiring
cfei    fendi   vss     11.6f    ; rsil head and wiring
cfpei   fpadi   fendi   1.75f    ; pad to termination wiring
cfdi    fvddt1  fdeci   6.331p   ; five 29 um cmim squares
rfdeci  fdeci   vss     0.011    ; their 55 mohm in parallel

xlo14 out13 foutl14 line_inductor
rfso14 foutl14 fout14  2.3014   ; series arm
rfgo14 fout14  fvddt2  719.146  ; shunt arm
cflo14 foutl14 vss     19.3350f ; arm head, tt, moved like the taps
cfno14 fout14  vss     32.1979f ; node, tt, moved like the taps
xflo15 fout14 foutl15 line_inductor
rfso15 foutl15 fout15  3.00182  ; series arm
rfgo15 fout15  fvddt2  599.348  ; shunt arm
cflo15 foutl15 vss     14.9215f ; arm head, tt, moved like the taps
cfno15 fout15  vss     36.5962f ; node, tt, moved like the taps
xflo16 fout15 foutl16 line_inductor
rfso16 foutl16 fout16  4.00188  ; series arm
rfgo16 fout16  fvddt2  483.747  ; shunt arm
cflo16 foutl16 vss     11.3248f ; arm head, tt, moved like the taps
cfno16 fout16  vss     40.2656f ; node, tt, moved like the taps
xflo17 fout16 foutl17 line_inductor
rfso17 foutl17 fout17  5.00215  ; series arm
rfgo17 fout17  fvddt2  404.11   ; shunt arm
cflo17 foutl17 vss     9.1566f  ; arm head, tt, moved like the taps
cfno17 fout17  vss     42.5255f ; node, tt, moved like the taps
xflo18 fout17 foutl18 line_inductor
rfso18 foutl18 fout18  6.00295  ; series arm
rfgo18 fout18  fvddt2  347.593  ; shunt arm
cflo18 foutl18 vss     7.7109f  ; arm head, tt, moved like the taps
cfno18 fout18  vss     44.0949f ; node, tt, moved like the taps
xflo19 fout18 foutl19 line_inductor
rfso19 foutl19 fout19  7.00281  ; series arm
rfgo19 fout19  fvddt2  306.421  ; shunt arm
cflo19 foutl19 vss     6.6795f  ; arm head, tt, moved like the taps
cfno19 fout19  vss     45.2427f ; node, tt, moved like the taps
xflo20 fout19 foutl20 line_inductor
rfso20 foutl20 fout20  8.0025   ; series arm
rfgo20 fout20  fvddt2  272.826  ; shunt arm
cflo20 foutl20 vss     5.9078f  ; arm head, tt, moved like the taps
cfno20 fout20  vss     45.9393f ; node, tt, moved like the taps
xflo21 fout20 foutl21 line_inductor
rfso21 foutl21 fout21  9.00337  ; series arm
rfgo21 fout21  fvddt2  245.691  ; shunt arm
cflo21 foutl21 vss     5.3049f  ; arm head, tt, moved like the taps
cfno21 fout21  vss     46.6614f ; node, tt, moved like the taps
xflo22 fout21 foutl22 line_inductor
rfso22 foutl22 fout22  10.0024  ; series arm
rfgo22 fout22  fvddt2  223.725  ; shunt arm
cflo22 foutl22 vss     4.8233f  ; arm head, tt, moved like the taps
cfno22 fout22  vss     47.3071f ; node, tt, moved like the taps
xflo23 fout22 foutl23 line_inductor
rfso23 foutl23 fout23  11.0033  ; series arm
rfgo23 fout23  fvddt2  409.248  ; shunt arm
cflo23 foutl23 vss     4.3477f  ; arm head, tt, moved like the taps
cfno23 fout23  vss     31.8962f ; node, tt, moved like the taps
rfpao   fout23  fpado   26.4067  ; pad series arm
rfpbo   fpado   fendo   26.4067  ; pad series arm
rfpso   fpado   fvddt2  35.9297  ; pad shunt arm
rfdo    fendo   fvddt2  50.1357  ; rsil termination
cfpo    fpado   vss     14.0f    ; pad node, arms and wiring
cfeo    fendo   vss     11.6f    ; rsil head and wiring
cfpeo   fpado   fendo   1.75f    ; pad to termination wiring
cfdo    fvddt2  fdeco   6.331p   ; five 29 um cmim squares
rfdeco  fdeco   vss     0.011    ; their 55 mohm in parallel

* Operating point
* Gmin stepping fails at ss_cold and source stepping at the warm corners, so
* both are tried, with more iterations a step, before the transient fallback.
.option keepopinfo gminsteps=1 srcsteps=1 itl2=200 gminfactor=100

.control
set num_threads=1
set p1 = _1.raw
set p2 = _2.raw
setplot const
let wrong = 0
let dead = 0
let analyses = 0

* The core configuration sets sparam_states in its start-up file to the
* eight states alone.
if $?sparam_states eq 0
  set sparam_states = ( 0 1 2 3 4 5 6 7 off )
end

* One sp analysis a state drives both ports from one operating point, which
* it keeps as a plot of its own (keepopinfo), so the flag is read there. The
* port voltages that the post script reads are rebuilt from S as if each
* port were driven in turn by 1 V behind 50 ohm.
foreach state $sparam_states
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
  set name = ac_$state
  reset
  sp lin 123 15.9e9 28.1e9
  let const.analyses = const.analyses + 1

  * port voltages of each drive
  let p1 = (1 + S_1_1) / 2
  let p2 = S_2_1 / 2
  settype voltage p1 p2
  write $name$p1 v(p1) v(p2)
  let p1 = S_1_2 / 2
  let p2 = (1 + S_2_2) / 2
  write $name$p2 v(p1) v(p2)

  * flag and bias at this state's operating point
  set opplot = op$&const.analyses
  setplot $opplot
  let flag_high = v(flag) gt v(vdd)/2
  if $differs ne 0
    let const.wrong = const.wrong + 1 - flag_high
  else
    let const.wrong = const.wrong + flag_high
  end
  let const.dead = const.dead + (v(xdut.vb) lt 0.6)
end

* A bias core left at zero current counts every state as a wrong flag.
setplot const
let flag_errors = wrong + 9*(dead gt 0)
print flag_errors
.endc
