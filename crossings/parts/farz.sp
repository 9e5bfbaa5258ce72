Yamuna-Delay far-end impedance, as built and fixed
* ============================================================================
* farz.sp    Far-end impedance, as built and fixed
* ============================================================================

* Written by crossings/parts/decks.tcl, not edited by hand

.include yamuna_open.spice

vsupply supply 0 {vdd}
lpin    supply vdd_pin 1n
rpin    vdd_pin vdd 0.1
vground vss 0 0

* ports as 50 ohm loads
rport1 rf_in_end 0 50
cport1 rf_in_end rf_in 10p
rport2 rf_out_end 0 50
cport2 rf_out_end rf_out 10p

* every tap off
rsel0 sel0 0 200
rsel1 sel1 0 200
rsel2 sel2 0 200
rsel3 sel3 0 200
rsel4 sel4 0 200
rsel5 sel5 0 200
rsel6 sel6 0 200
rsel7 sel7 0 200
cflag flag vss 5f

xdut rf_in rf_out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 flag vdd vss in1
+ in2 in3 in4 in5 in6 in7 in8 in9 inl10 in10 inl11 in11 inl12 in12 inl13
+ in13 inl14 in14 inl15 in15 inl16 in16 inl17 in17 inl18 in18 inl19 in19
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
+ outl14 out14 outl15 out15 outl16 out16 outl17 out17 outl18 out18 outl19
+ out19 outl20 out20 outl21 out21 outl22 out22 outl23 out23 vddt1 vddt2
+ vddt1 vddt2 yamuna_open

* ----------------------------------------------------------------------------
* Far ends as built, through a current meter
* ----------------------------------------------------------------------------

vmi in9 in9m 0
vmo out13 out13m 0
xli10 in9m inl10 line_inductor
xli11 in10 inl11 line_inductor
xli12 in11 inl12 line_inductor
xli13 in12 inl13 line_inductor
xli14 in13 inl14 line_inductor
xli15 in14 inl15 line_inductor
xli16 in15 inl16 line_inductor
xli17 in16 inl17 line_inductor
xli18 in17 inl18 line_inductor
xli19 in18 inl19 line_inductor
xlo14 out13m outl14 line_inductor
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
* Far ends from fixed elements, through their own meter
* ----------------------------------------------------------------------------

vfi in9 fin9 0
vfo out13 fout13 0
xli10f fin9 finl10 line_inductor
rfsi10 finl10  fin10   2.3014   ; series arm
rfgi10 fin10   fvddt1  719.146  ; shunt arm
cfli10 finl10  vss     19.8021f ; arm head, tt
cfni10 fin10   vss     33.0026f ; node, tt
xfli11 fin10 finl11  line_inductor
rfsi11 finl11  fin11   3.00182  ; series arm
rfgi11 fin11   fvddt1  599.348  ; shunt arm
cfli11 finl11  vss     15.2820f ; arm head, tt
cfni11 fin11   vss     37.4070f ; node, tt
xfli12 fin11 finl12  line_inductor
rfsi12 finl12  fin12   4.00188  ; series arm
rfgi12 fin12   fvddt1  483.747  ; shunt arm
cfli12 finl12  vss     11.5986f ; arm head, tt
cfni12 fin12   vss     41.2413f ; node, tt
xfli13 fin12 finl13  line_inductor
rfsi13 finl13  fin13   5.00215  ; series arm
rfgi13 fin13   fvddt1  404.11   ; shunt arm
cfli13 finl13  vss     9.3781f  ; arm head, tt
cfni13 fin13   vss     43.5572f ; node, tt
xfli14 fin13 finl14  line_inductor
rfsi14 finl14  fin14   6.00295  ; series arm
rfgi14 fin14   fvddt1  347.593  ; shunt arm
cfli14 finl14  vss     7.8975f  ; arm head, tt
cfni14 fin14   vss     45.0921f ; node, tt
xfli15 fin14 finl15  line_inductor
rfsi15 finl15  fin15   7.00281  ; series arm
rfgi15 fin15   fvddt1  306.421  ; shunt arm
cfli15 finl15  vss     6.8413f  ; arm head, tt
cfni15 fin15   vss     46.3424f ; node, tt
xfli16 fin15 finl16  line_inductor
rfsi16 finl16  fin16   8.0025   ; series arm
rfgi16 fin16   fvddt1  272.826  ; shunt arm
cfli16 finl16  vss     6.0509f  ; arm head, tt
cfni16 fin16   vss     47.1194f ; node, tt
xfli17 fin16 finl17  line_inductor
rfsi17 finl17  fin17   9.00337  ; series arm
rfgi17 fin17   fvddt1  245.691  ; shunt arm
cfli17 finl17  vss     5.4334f  ; arm head, tt
cfni17 fin17   vss     47.7385f ; node, tt
xfli18 fin17 finl18  line_inductor
rfsi18 finl18  fin18   10.0024  ; series arm
rfgi18 fin18   fvddt1  223.725  ; shunt arm
cfli18 finl18  vss     4.9403f  ; arm head, tt
cfni18 fin18   vss     48.4607f ; node, tt
xfli19 fin18 finl19  line_inductor
rfsi19 finl19  fin19   11.0033  ; series arm
rfgi19 fin19   fvddt1  409.248  ; shunt arm
cfli19 finl19  vss     4.4527f  ; arm head, tt
cfni19 fin19   vss     31.6804f ; node, tt
rfpai   fin19   fpadi   26.4067  ; pad series arm
rfpbi   fpadi   fendi   26.4067  ; pad series arm
rfpsi   fpadi   fvddt1  35.9297  ; pad shunt arm
rfdi    fendi   fvddt1  50.1357  ; rsil termination
cfpi    fpadi   vss     14.0f    ; pad node, arms and wiring
cfei    fendi   vss     11.6f    ; rsil head and wiring
cfpei   fpadi   fendi   1.75f    ; pad to termination wiring
cfdi    fvddt1  fdeci   6.331p   ; five 29 um cmim squares
rfdeci  fdeci   vss     0.011    ; their 55 mohm in parallel
xlo14f fout13 foutl14 line_inductor
rfso14 foutl14 fout14  2.3014   ; series arm
rfgo14 fout14  fvddt2  719.146  ; shunt arm
cflo14 foutl14 vss     19.7990f ; arm head, tt
cfno14 fout14  vss     32.9706f ; node, tt
xflo15 fout14 foutl15 line_inductor
rfso15 foutl15 fout15  3.00182  ; series arm
rfgo15 fout15  fvddt2  599.348  ; shunt arm
cflo15 foutl15 vss     15.2796f ; arm head, tt
cfno15 fout15  vss     37.4744f ; node, tt
xflo16 fout15 foutl16 line_inductor
rfso16 foutl16 fout16  4.00188  ; series arm
rfgo16 fout16  fvddt2  483.747  ; shunt arm
cflo16 foutl16 vss     11.5966f ; arm head, tt
cfno16 fout16  vss     41.2319f ; node, tt
xflo17 fout16 foutl17 line_inductor
rfso17 foutl17 fout17  5.00215  ; series arm
rfgo17 fout17  fvddt2  404.11   ; shunt arm
cflo17 foutl17 vss     9.3763f  ; arm head, tt
cfno17 fout17  vss     43.5460f ; node, tt
xflo18 fout17 foutl18 line_inductor
rfso18 foutl18 fout18  6.00295  ; series arm
rfgo18 fout18  fvddt2  347.593  ; shunt arm
cflo18 foutl18 vss     7.8959f  ; arm head, tt
cfno18 fout18  vss     45.1531f ; node, tt
xflo19 fout18 foutl19 line_inductor
rfso19 foutl19 fout19  7.00281  ; series arm
rfgo19 fout19  fvddt2  306.421  ; shunt arm
cflo19 foutl19 vss     6.8398f  ; arm head, tt
cfno19 fout19  vss     46.3284f ; node, tt
xflo20 fout19 foutl20 line_inductor
rfso20 foutl20 fout20  8.0025   ; series arm
rfgo20 fout20  fvddt2  272.826  ; shunt arm
cflo20 foutl20 vss     6.0496f  ; arm head, tt
cfno20 fout20  vss     47.0418f ; node, tt
xflo21 fout20 foutl21 line_inductor
rfso21 foutl21 fout21  9.00337  ; series arm
rfgo21 fout21  fvddt2  245.691  ; shunt arm
cflo21 foutl21 vss     5.4322f  ; arm head, tt
cfno21 fout21  vss     47.7812f ; node, tt
xflo22 fout21 foutl22 line_inductor
rfso22 foutl22 fout22  10.0024  ; series arm
rfgo22 fout22  fvddt2  223.725  ; shunt arm
cflo22 foutl22 vss     4.9390f  ; arm head, tt
cfno22 fout22  vss     48.4424f ; node, tt
xflo23 fout22 foutl23 line_inductor
rfso23 foutl23 fout23  11.0033  ; series arm
rfgo23 fout23  fvddt2  409.248  ; shunt arm
cflo23 foutl23 vss     4.4520f  ; arm head, tt
cfno23 fout23  vss     32.6616f ; node, tt
rfpao   fout23  fpado   26.4067  ; pad series arm
rfpbo   fpado   fendo   26.4067  ; pad series arm
rfpso   fpado   fvddt2  35.9297  ; pad shunt arm
rfdo    fendo   fvddt2  50.1357  ; rsil termination
cfpo    fpado   vss     14.0f    ; pad node, arms and wiring
cfeo    fendo   vss     11.6f    ; rsil head and wiring
cfpeo   fpado   fendo   1.75f    ; pad to termination wiring
cfdo    fvddt2  fdeco   6.331p   ; five 29 um cmim squares
rfdeco  fdeco   vss     0.011    ; their 55 mohm in parallel
rfti fvddt1 vdd 0.2
rfto fvddt2 vdd 0.2

* drive at IN9 and OUT13
vdi di 0 dc 0 ac 1
cdi di in9 1u
vdo do 0 dc 0 ac 1
cdo do out13 1u

.option gminsteps=1 srcsteps=1 itl2=200 gminfactor=100

.control
set num_threads=1
ac lin 5 16e9 28e9
let gi = (v(in9)/i(vmi) - 50)/(v(in9)/i(vmi) + 50)
let gfi = (v(in9)/i(vfi) - 50)/(v(in9)/i(vfi) + 50)
let go = (v(out13)/i(vmo) - 50)/(v(out13)/i(vmo) + 50)
let gfo = (v(out13)/i(vfo) - 50)/(v(out13)/i(vfo) + 50)
let k = 0
while k < 5
  let re = real(gi[k])
  let im = imag(gi[k])
  echo gi_re_$&k = $&re
  echo gi_im_$&k = $&im
  let re = real(gfi[k])
  let im = imag(gfi[k])
  echo gfi_re_$&k = $&re
  echo gfi_im_$&k = $&im
  let re = real(go[k])
  let im = imag(go[k])
  echo go_re_$&k = $&re
  echo go_im_$&k = $&im
  let re = real(gfo[k])
  let im = imag(gfo[k])
  echo gfo_re_$&k = $&re
  echo gfo_im_$&k = $&im
  let k = k + 1
end
.endc
