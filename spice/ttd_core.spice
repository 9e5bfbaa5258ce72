* ============================================================================
* ttd_core.spice    Drawn core: taps, line shunts, terminations
* ============================================================================

* Every line node holds 50 fF in all: C_P plus the off-state load of its tap
* (C_D in series with the off base) plus the extracted wiring of the drawn
* core. The port nodes and the last stretch nodes hold half of that, so the
* ladder is matched at its mid-shunt image impedance. The output line runs
* four sections past the last tap, a quarter period at 22 GHz, so that the
* two far-end echoes arrive in antiphase.

.subckt ttd_core IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VB SENSE VDD VDDT1 VDDT2 VSS
+ INL10 IN10 INL11 IN11 INL12 IN12 INL13 IN13 INL14 IN14 INL15 IN15 INL16 IN16
+ INL17 IN17 INL18 IN18 INL19 IN19 INL20 IN20 INL21 IN21 INL22 IN22 INL23 IN23
+ INL24 IN24 INL25 IN25 INL26 IN26 INL27 IN27 INL28 IN28 INL29 IN29 INL30 IN30
+ INL31 IN31 INL32 IN32 INL33 IN33 INL34 IN34 INL35 IN35 INL36 IN36 INL37 IN37
+ INL38 IN38 INL39 IN39 INL40 IN40 INL41 IN41
+ OUTL14 OUT14 OUTL15 OUT15 OUTL16 OUT16 OUTL17 OUT17 OUTL18 OUT18 OUTL19 OUT19
+ OUTL20 OUT20 OUTL21 OUT21 OUTL22 OUT22 OUTL23 OUT23 OUTL24 OUT24 OUTL25 OUT25
+ OUTL26 OUT26 OUTL27 OUT27 OUTL28 OUT28 OUTL29 OUT29 OUTL30 OUT30 OUTL31 OUT31
+ OUTL32 OUT32 OUTL33 OUT33 OUTL34 OUT34 OUTL35 OUT35 OUTL36 OUT36 OUTL37 OUT37
+ OUTL38 OUT38 OUTL39 OUT39 OUTL40 OUT40 OUTL41 OUT41 OUTL42 OUT42 OUTL43 OUT43
+ OUTL44 OUT44 OUTL45 OUT45

* ----------------------------------------------------------------------------
* Taps
* ----------------------------------------------------------------------------

* C_D is 12% above the values that set the unit steps, to give back the
* base share that the extracted base wiring takes from an on tap.

xtap0 IN1 OUT1 VB SEL0 SENSE VDD VSS ttd_tap4 cd_side=10.53u  ; C_D 168 fF
xtap1 IN2 OUT2 VB SEL1 SENSE VDD VSS ttd_tap4 cd_side=11.04u  ; C_D 185 fF
xtap2 IN3 OUT3 VB SEL2 SENSE VDD VSS ttd_tap4 cd_side=12.01u  ; C_D 218 fF
xtap3 IN4 OUT4 VB SEL3 SENSE VDD VSS ttd_tap4 cd_side=13.05u  ; C_D 258 fF
xtap4 IN5 OUT5 VB SEL4 SENSE VDD VSS ttd_tap5 cd_side=10.87u  ; C_D 179 fF
xtap5 IN6 OUT6 VB SEL5 SENSE VDD VSS ttd_tap5 cd_side=11.38u  ; C_D 196 fF
xtap6 IN7 OUT7 VB SEL6 SENSE VDD VSS ttd_tap5 cd_side=12.16u  ; C_D 224 fF
xtap7 IN8 OUT8 VB SEL7 SENSE VDD VSS ttd_tap5 cd_side=12.77u  ; C_D 247 fF

* ----------------------------------------------------------------------------
* Input line shunts
* ----------------------------------------------------------------------------

* Each base carries 8.7 to 10.5 fF of extracted wiring to ground (the C_D
* bottom plate, the base strap and the unit contacts). In an off tap it sits
* in series with C_D, so the off loads below (24.4 to 29.7 fF) include it.

xcpi0 IN0 VSS cap_cmim w=3.96u l=3.96u    ; 24.2 fF, half section at the port, 0.8 fF wiring
xcpi1 IN1 VSS cap_cmim w=3.89u l=3.89u    ; 23.3 fF, tap 0 off load 24.4 fF, 2.3 fF wiring
xcpi2 IN2 VSS cap_cmim w=3.84u l=3.84u    ; 22.7 fF
xcpi3 IN3 VSS cap_cmim w=3.77u l=3.77u    ; 21.9 fF
xcpi4 IN4 VSS cap_cmim w=3.70u l=3.70u    ; 21.1 fF
xcpi5 IN5 VSS cap_cmim w=3.56u l=3.56u    ; 19.6 fF, tap 4 off load 28.0 fF, 2.3 fF wiring
xcpi6 IN6 VSS cap_cmim w=3.52u l=3.52u    ; 19.1 fF
xcpi7 IN7 VSS cap_cmim w=3.44u l=3.44u    ; 18.3 fF
xcpi8 IN8 VSS cap_cmim w=3.38u l=3.38u    ; 17.7 fF
xcpi9 IN9 VSS cap_cmim w=3.62u l=3.62u    ; 20.3 fF, dummy off-tap load 29.4 fF with its wiring

* ----------------------------------------------------------------------------
* Output line shunts
* ----------------------------------------------------------------------------

xcpo0  OUT0  VSS cap_cmim w=3.96u l=3.96u ; 24.2 fF, half section at the port, 0.8 fF wiring
xcpo1  OUT1  VSS cap_cmim w=3.30u l=3.30u ; 16.9 fF, drawn cascode drain 30.8 fF, 2.5 fF wiring
xcpo2  OUT2  VSS cap_cmim w=3.30u l=3.30u
xcpo3  OUT3  VSS cap_cmim w=3.30u l=3.30u
xcpo4  OUT4  VSS cap_cmim w=3.30u l=3.30u
xcpo5  OUT5  VSS cap_cmim w=3.30u l=3.30u
xcpo6  OUT6  VSS cap_cmim w=3.30u l=3.30u
xcpo7  OUT7  VSS cap_cmim w=3.30u l=3.30u
xcpo8  OUT8  VSS cap_cmim w=3.30u l=3.30u
xcpo9  OUT9  VSS cap_cmim w=3.29u l=3.29u ; 16.8 fF, dummy drain and its jog 33.0 fF
xcpo10 OUT10 VSS cap_cmim w=3.27u l=3.27u ; 16.6 fF, dummy drain and its jog 33.4 fF
xcpo11 OUT11 VSS cap_cmim w=3.27u l=3.27u
xcpo12 OUT12 VSS cap_cmim w=3.27u l=3.27u
xcpo13 OUT13 VSS cap_cmim w=3.27u l=3.27u

* ----------------------------------------------------------------------------
* Dummy loads past the last tap
* ----------------------------------------------------------------------------

* IN9 and OUT9 to OUT13 carry no tap, so each gets the off-state load of
* one, and its C_P shrinks to keep the node at 50 fF. The plain node then
* moves with the corners as a tap node does, about half cmim and half
* device capacitance, where a node of cmim alone moved twice as far.

* off-tap load on IN9, collectors on the nearest supply
xdcd9  IN9 dbase9 cap_cmim w=17.5u l=8u              ; C_D 212 fF, a tap's share of cmim in its load
xdrb9  dbase9 VSS VSS rppd w=0.5u l=9.35u            ; 5 kohm, holds the base off as R_B does
xdq9a  VDDT1 dbase9 VSS VSS npn13G2 Nx=1             ; five off units, the base capacitance of a tap
xdq9b  VDDT1 dbase9 VSS VSS npn13G2 Nx=1
xdq9c  VDDT1 dbase9 VSS VSS npn13G2 Nx=1
xdq9d  VDDT1 dbase9 VSS VSS npn13G2 Nx=1
xdq9e  VDDT1 dbase9 VSS VSS npn13G2 Nx=1

* cascode drains held off, gate and source at VDD
xdd9   OUT9  VDD VDD VSS sg13_lv_nmos w=40u l=0.13u ng=20   ; the taps' cascode, its drain load
xdd10  OUT10 VDD VDD VSS sg13_lv_nmos w=40u l=0.13u ng=20
xdd11  OUT11 VDD VDD VSS sg13_lv_nmos w=40u l=0.13u ng=20
xdd12  OUT12 VDD VDD VSS sg13_lv_nmos w=40u l=0.13u ng=20
xdd13  OUT13 VDD VDD VSS sg13_lv_nmos w=40u l=0.13u ng=20

* ----------------------------------------------------------------------------
* Lossy stretch
* ----------------------------------------------------------------------------

* Each section adds a resistor in series with its line inductor and a shunt
* rppd from its node to VDDT. The shunt is Z0^2/R, so the stretch carries on
* the plain line's own loss and adds R/L = G/C on top of it, with no step in
* G at its entry. R_k rises linearly from a fraction of an ohm, because a
* step in R_k reflects once the resistor corners move R and G apart. The
* shunts return to VDDT, so no DC flows to VSS. The output line's DC path
* rises to about 65 ohm, which the cascode's drain takes.

* Arms below 2.3 ohm are rsil, 7 ohm/sq with 4.5 ohm um at each end, because
* a 0.5 um rppd arm is 200/W ohm um and its heads load the node with about
* 0.45 fF per um of width, which would overfill the section. rsil's spread
* and temperature slope matter little where R_k is that small. Every arm is
* 0.5 um long, the kit's minimum. Each C_P brings its section to 50 fF, as
* measured on the extracted core. The last node of each line is a half
* section, which the rsil's head and the feed fill without a C_P.

* input line, beyond IN9
xsi10   INL10 IN10 VSS    rsil w=50u l=0.5u        ; 0.25 ohm on the taper, rsil below 2.3 ohm
xgi10_0 IN10 gi10_1 VSS   rppd w=0.5u l=3.62u      ; 10000 ohm, Z0^2/R, in five segments
xgi10_1 gi10_1 gi10_2 VSS rppd w=0.5u l=3.62u      ; segment 2
xgi10_2 gi10_2 gi10_3 VSS rppd w=0.5u l=3.62u      ; segment 3
xgi10_3 gi10_3 gi10_4 VSS rppd w=0.5u l=3.62u      ; segment 4
xgi10_4 gi10_4 VDDT1 VSS  rppd w=0.5u l=3.62u      ; segment 5
xcpi10  IN10 VSS          cap_cmim w=4.03u l=4.03u ; 25.0 fF, 50 fF with the arm and its wiring
xsi11   INL11 IN11 VSS    rsil w=25u l=0.5u        ; 0.50 ohm on the taper, rsil below 2.3 ohm
xgi11_0 IN11 gi11_1 VSS   rppd w=0.5u l=2.97u      ; 5000 ohm, Z0^2/R, in three segments
xgi11_1 gi11_1 gi11_2 VSS rppd w=0.5u l=2.97u      ; segment 2
xgi11_2 gi11_2 VDDT1 VSS  rppd w=0.5u l=2.97u      ; segment 3
xcpi11  IN11 VSS          cap_cmim w=4.85u l=4.85u ; 36.1 fF, 50 fF with the arm and its wiring
xsi12   INL12 IN12 VSS    rsil w=16.66u l=0.5u     ; 0.75 ohm on the taper, rsil below 2.3 ohm
xgi12_0 IN12 gi12_1 VSS   rppd w=0.5u l=1.89u      ; 3333 ohm, Z0^2/R, in three segments
xgi12_1 gi12_1 gi12_2 VSS rppd w=0.5u l=1.89u      ; segment 2
xgi12_2 gi12_2 VDDT1 VSS  rppd w=0.5u l=1.89u      ; segment 3
xcpi12  IN12 VSS          cap_cmim w=5.1u l=5.1u   ; 39.8 fF, 50 fF with the arm and its wiring
xsi13   INL13 IN13 VSS    rsil w=12.5u l=0.5u      ; 1.00 ohm on the taper, rsil below 2.3 ohm
xgi13_0 IN13 gi13_1 VSS   rppd w=0.5u l=1.35u      ; 2500 ohm, Z0^2/R, in three segments
xgi13_1 gi13_1 gi13_2 VSS rppd w=0.5u l=1.35u      ; segment 2
xgi13_2 gi13_2 VDDT1 VSS  rppd w=0.5u l=1.35u      ; segment 3
xcpi13  IN13 VSS          cap_cmim w=5.22u l=5.22u ; 41.7 fF, 50 fF with the arm and its wiring
xsi14   INL14 IN14 VSS    rsil w=10u l=0.5u        ; 1.25 ohm on the taper, rsil below 2.3 ohm
xgi14   IN14 VDDT1 VSS    rppd w=0.5u l=3.62u      ; 2000 ohm, Z0^2/R
xcpi14  IN14 VSS          cap_cmim w=5.3u l=5.3u   ; 43.0 fF, 50 fF with the arm and its wiring
xsi15   INL15 IN15 VSS    rsil w=8.33u l=0.5u      ; 1.50 ohm on the taper, rsil below 2.3 ohm
xgi15   IN15 VDDT1 VSS    rppd w=0.5u l=2.97u      ; 1667 ohm, Z0^2/R
xcpi15  IN15 VSS          cap_cmim w=5.35u l=5.35u ; 43.8 fF, 50 fF with the arm and its wiring
xsi16   INL16 IN16 VSS    rsil w=7.14u l=0.5u      ; 1.75 ohm on the taper, rsil below 2.3 ohm
xgi16   IN16 VDDT1 VSS    rppd w=0.5u l=2.51u      ; 1429 ohm, Z0^2/R
xcpi16  IN16 VSS          cap_cmim w=5.39u l=5.39u ; 44.4 fF, 50 fF with the arm and its wiring
xsi17   INL17 IN17 VSS    rsil w=6.25u l=0.5u      ; 2.00 ohm on the taper, rsil below 2.3 ohm
xgi17   IN17 VDDT1 VSS    rppd w=0.5u l=2.16u      ; 1250 ohm, Z0^2/R
xcpi17  IN17 VSS          cap_cmim w=5.41u l=5.41u ; 44.8 fF, 50 fF with the arm and its wiring
xsi18   INL18 IN18 VSS    rsil w=5.55u l=0.5u      ; 2.25 ohm on the taper, rsil below 2.3 ohm
xgi18   IN18 VDDT1 VSS    rppd w=0.5u l=1.89u      ; 1111 ohm, Z0^2/R
xcpi18  IN18 VSS          cap_cmim w=5.43u l=5.43u ; 45.1 fF, 50 fF with the arm and its wiring
xsi19   INL19 IN19 VSS    rppd w=80u l=0.5u        ; 2.50 ohm on the taper
xgi19   IN19 VDDT1 VSS    rppd w=1u l=3.6u         ; 1000 ohm, Z0^2/R
xcpi19  IN19 VSS          cap_cmim w=2.79u l=2.79u ; 12.1 fF, 50 fF with the arm and its wiring
xsi20   INL20 IN20 VSS    rppd w=72.72u l=0.5u     ; 2.75 ohm on the taper
xgi20   IN20 VDDT1 VSS    rppd w=1u l=3.245u       ; 909 ohm, Z0^2/R
xcpi20  IN20 VSS          cap_cmim w=3.14u l=3.14u ; 15.3 fF, 50 fF with the arm and its wiring
xsi21   INL21 IN21 VSS    rppd w=66.66u l=0.5u     ; 3.00 ohm on the taper
xgi21   IN21 VDDT1 VSS    rppd w=1u l=2.955u       ; 833 ohm, Z0^2/R
xcpi21  IN21 VSS          cap_cmim w=3.4u l=3.4u   ; 17.9 fF, 50 fF with the arm and its wiring
xsi22   INL22 IN22 VSS    rppd w=61.53u l=0.5u     ; 3.25 ohm on the taper
xgi22   IN22 VDDT1 VSS    rppd w=1u l=2.705u       ; 769 ohm, Z0^2/R
xcpi22  IN22 VSS          cap_cmim w=3.61u l=3.61u ; 20.1 fF, 50 fF with the arm and its wiring
xsi23   INL23 IN23 VSS    rppd w=57.14u l=0.5u     ; 3.50 ohm on the taper
xgi23   IN23 VDDT1 VSS    rppd w=1u l=2.495u       ; 714 ohm, Z0^2/R
xcpi23  IN23 VSS          cap_cmim w=3.79u l=3.79u ; 22.2 fF, 50 fF with the arm and its wiring
xsi24   INL24 IN24 VSS    rppd w=53.33u l=0.5u     ; 3.75 ohm on the taper
xgi24   IN24 VDDT1 VSS    rppd w=1u l=2.31u        ; 667 ohm, Z0^2/R
xcpi24  IN24 VSS          cap_cmim w=3.93u l=3.93u ; 23.8 fF, 50 fF with the arm and its wiring
xsi25   INL25 IN25 VSS    rppd w=50u l=0.5u        ; 4.00 ohm on the taper
xgi25   IN25 VDDT1 VSS    rppd w=1u l=2.145u       ; 625 ohm, Z0^2/R
xcpi25  IN25 VSS          cap_cmim w=4.05u l=4.05u ; 25.3 fF, 50 fF with the arm and its wiring
xsi26   INL26 IN26 VSS    rppd w=47.05u l=0.5u     ; 4.25 ohm on the taper
xgi26   IN26 VDDT1 VSS    rppd w=1u l=2.005u       ; 588 ohm, Z0^2/R
xcpi26  IN26 VSS          cap_cmim w=4.15u l=4.15u ; 26.5 fF, 50 fF with the arm and its wiring
xsi27   INL27 IN27 VSS    rppd w=44.44u l=0.5u     ; 4.50 ohm on the taper
xgi27   IN27 VDDT1 VSS    rppd w=1u l=1.88u        ; 556 ohm, Z0^2/R
xcpi27  IN27 VSS          cap_cmim w=4.24u l=4.24u ; 27.6 fF, 50 fF with the arm and its wiring
xsi28   INL28 IN28 VSS    rppd w=42.1u l=0.5u      ; 4.75 ohm on the taper
xgi28   IN28 VDDT1 VSS    rppd w=1u l=1.765u       ; 526 ohm, Z0^2/R
xcpi28  IN28 VSS          cap_cmim w=4.32u l=4.32u ; 28.7 fF, 50 fF with the arm and its wiring
xsi29   INL29 IN29 VSS    rppd w=40u l=0.5u        ; 5.00 ohm on the taper
xgi29   IN29 VDDT1 VSS    rppd w=1u l=1.665u       ; 500 ohm, Z0^2/R
xcpi29  IN29 VSS          cap_cmim w=4.39u l=4.39u ; 29.6 fF, 50 fF with the arm and its wiring
xsi30   INL30 IN30 VSS    rppd w=38.09u l=0.5u     ; 5.25 ohm on the taper
xgi30   IN30 VDDT1 VSS    rppd w=1u l=1.57u        ; 476 ohm, Z0^2/R
xcpi30  IN30 VSS          cap_cmim w=4.46u l=4.46u ; 30.6 fF, 50 fF with the arm and its wiring
xsi31   INL31 IN31 VSS    rppd w=36.36u l=0.5u     ; 5.50 ohm on the taper
xgi31   IN31 VDDT1 VSS    rppd w=1u l=1.49u        ; 455 ohm, Z0^2/R
xcpi31  IN31 VSS          cap_cmim w=4.51u l=4.51u ; 31.2 fF, 50 fF with the arm and its wiring
xsi32   INL32 IN32 VSS    rppd w=34.78u l=0.5u     ; 5.75 ohm on the taper
xgi32   IN32 VDDT1 VSS    rppd w=1u l=1.41u        ; 435 ohm, Z0^2/R
xcpi32  IN32 VSS          cap_cmim w=4.56u l=4.56u ; 31.9 fF, 50 fF with the arm and its wiring
xsi33   INL33 IN33 VSS    rppd w=33.33u l=0.5u     ; 6.00 ohm on the taper
xgi33   IN33 VDDT1 VSS    rppd w=1u l=1.34u        ; 417 ohm, Z0^2/R
xcpi33  IN33 VSS          cap_cmim w=4.61u l=4.61u ; 32.6 fF, 50 fF with the arm and its wiring
xsi34   INL34 IN34 VSS    rppd w=32u l=0.5u        ; 6.25 ohm on the taper
xgi34   IN34 VDDT1 VSS    rppd w=2u l=2.815u       ; 400 ohm, Z0^2/R
xcpi34  IN34 VSS          cap_cmim w=4.62u l=4.62u ; 32.8 fF, 50 fF with the arm and its wiring
xsi35   INL35 IN35 VSS    rppd w=30.77u l=0.5u     ; 6.50 ohm on the taper
xgi35   IN35 VDDT1 VSS    rppd w=2u l=2.695u       ; 385 ohm, Z0^2/R
xcpi35  IN35 VSS          cap_cmim w=4.66u l=4.66u ; 33.3 fF, 50 fF with the arm and its wiring
xsi36   INL36 IN36 VSS    rppd w=29.63u l=0.5u     ; 6.75 ohm on the taper
xgi36   IN36 VDDT1 VSS    rppd w=2u l=2.59u        ; 370 ohm, Z0^2/R
xcpi36  IN36 VSS          cap_cmim w=4.69u l=4.69u ; 33.7 fF, 50 fF with the arm and its wiring
xsi37   INL37 IN37 VSS    rppd w=28.57u l=0.5u     ; 7.00 ohm on the taper
xgi37   IN37 VDDT1 VSS    rppd w=2u l=2.485u       ; 357 ohm, Z0^2/R
xcpi37  IN37 VSS          cap_cmim w=4.73u l=4.73u ; 34.3 fF, 50 fF with the arm and its wiring
xsi38   INL38 IN38 VSS    rppd w=27.58u l=0.5u     ; 7.25 ohm on the taper
xgi38   IN38 VDDT1 VSS    rppd w=2u l=2.39u        ; 345 ohm, Z0^2/R
xcpi38  IN38 VSS          cap_cmim w=4.76u l=4.76u ; 34.7 fF, 50 fF with the arm and its wiring
xsi39   INL39 IN39 VSS    rppd w=26.66u l=0.5u     ; 7.50 ohm on the taper
xgi39   IN39 VDDT1 VSS    rppd w=2u l=2.3u         ; 333 ohm, Z0^2/R
xcpi39  IN39 VSS          cap_cmim w=4.79u l=4.79u ; 35.2 fF, 50 fF with the arm and its wiring
xsi40   INL40 IN40 VSS    rppd w=25.8u l=0.5u      ; 7.75 ohm on the taper
xgi40   IN40 VDDT1 VSS    rppd w=2u l=2.22u        ; 323 ohm, Z0^2/R
xcpi40  IN40 VSS          cap_cmim w=4.81u l=4.81u ; 35.5 fF, 50 fF with the arm and its wiring
xsi41   INL41 IN41 VSS    rppd w=25u l=0.5u        ; 8.00 ohm on the taper
xgi41   IN41 VDDT1 VSS    rppd w=1u l=2.145u       ; 625 ohm, twice Z0^2/R, half section

* output line, beyond OUT13
xso14   OUTL14 OUT14 VSS  rsil w=50u l=0.5u        ; 0.25 ohm on the taper, rsil below 2.3 ohm
xgo14_0 OUT14 go14_1 VSS  rppd w=0.5u l=3.62u      ; 10000 ohm, Z0^2/R, in five segments
xgo14_1 go14_1 go14_2 VSS rppd w=0.5u l=3.62u      ; segment 2
xgo14_2 go14_2 go14_3 VSS rppd w=0.5u l=3.62u      ; segment 3
xgo14_3 go14_3 go14_4 VSS rppd w=0.5u l=3.62u      ; segment 4
xgo14_4 go14_4 VDDT2 VSS  rppd w=0.5u l=3.62u      ; segment 5
xcpo14  OUT14 VSS         cap_cmim w=4.03u l=4.03u ; 25.0 fF, 50 fF with the arm and its wiring
xso15   OUTL15 OUT15 VSS  rsil w=25u l=0.5u        ; 0.50 ohm on the taper, rsil below 2.3 ohm
xgo15_0 OUT15 go15_1 VSS  rppd w=0.5u l=2.97u      ; 5000 ohm, Z0^2/R, in three segments
xgo15_1 go15_1 go15_2 VSS rppd w=0.5u l=2.97u      ; segment 2
xgo15_2 go15_2 VDDT2 VSS  rppd w=0.5u l=2.97u      ; segment 3
xcpo15  OUT15 VSS         cap_cmim w=4.85u l=4.85u ; 36.1 fF, 50 fF with the arm and its wiring
xso16   OUTL16 OUT16 VSS  rsil w=16.66u l=0.5u     ; 0.75 ohm on the taper, rsil below 2.3 ohm
xgo16_0 OUT16 go16_1 VSS  rppd w=0.5u l=1.89u      ; 3333 ohm, Z0^2/R, in three segments
xgo16_1 go16_1 go16_2 VSS rppd w=0.5u l=1.89u      ; segment 2
xgo16_2 go16_2 VDDT2 VSS  rppd w=0.5u l=1.89u      ; segment 3
xcpo16  OUT16 VSS         cap_cmim w=5.1u l=5.1u   ; 39.8 fF, 50 fF with the arm and its wiring
xso17   OUTL17 OUT17 VSS  rsil w=12.5u l=0.5u      ; 1.00 ohm on the taper, rsil below 2.3 ohm
xgo17_0 OUT17 go17_1 VSS  rppd w=0.5u l=1.35u      ; 2500 ohm, Z0^2/R, in three segments
xgo17_1 go17_1 go17_2 VSS rppd w=0.5u l=1.35u      ; segment 2
xgo17_2 go17_2 VDDT2 VSS  rppd w=0.5u l=1.35u      ; segment 3
xcpo17  OUT17 VSS         cap_cmim w=5.22u l=5.22u ; 41.7 fF, 50 fF with the arm and its wiring
xso18   OUTL18 OUT18 VSS  rsil w=10u l=0.5u        ; 1.25 ohm on the taper, rsil below 2.3 ohm
xgo18   OUT18 VDDT2 VSS   rppd w=0.5u l=3.62u      ; 2000 ohm, Z0^2/R
xcpo18  OUT18 VSS         cap_cmim w=5.3u l=5.3u   ; 43.0 fF, 50 fF with the arm and its wiring
xso19   OUTL19 OUT19 VSS  rsil w=8.33u l=0.5u      ; 1.50 ohm on the taper, rsil below 2.3 ohm
xgo19   OUT19 VDDT2 VSS   rppd w=0.5u l=2.97u      ; 1667 ohm, Z0^2/R
xcpo19  OUT19 VSS         cap_cmim w=5.35u l=5.35u ; 43.8 fF, 50 fF with the arm and its wiring
xso20   OUTL20 OUT20 VSS  rsil w=7.14u l=0.5u      ; 1.75 ohm on the taper, rsil below 2.3 ohm
xgo20   OUT20 VDDT2 VSS   rppd w=0.5u l=2.51u      ; 1429 ohm, Z0^2/R
xcpo20  OUT20 VSS         cap_cmim w=5.39u l=5.39u ; 44.4 fF, 50 fF with the arm and its wiring
xso21   OUTL21 OUT21 VSS  rsil w=6.25u l=0.5u      ; 2.00 ohm on the taper, rsil below 2.3 ohm
xgo21   OUT21 VDDT2 VSS   rppd w=0.5u l=2.16u      ; 1250 ohm, Z0^2/R
xcpo21  OUT21 VSS         cap_cmim w=5.41u l=5.41u ; 44.8 fF, 50 fF with the arm and its wiring
xso22   OUTL22 OUT22 VSS  rsil w=5.55u l=0.5u      ; 2.25 ohm on the taper, rsil below 2.3 ohm
xgo22   OUT22 VDDT2 VSS   rppd w=0.5u l=1.89u      ; 1111 ohm, Z0^2/R
xcpo22  OUT22 VSS         cap_cmim w=5.43u l=5.43u ; 45.1 fF, 50 fF with the arm and its wiring
xso23   OUTL23 OUT23 VSS  rppd w=80u l=0.5u        ; 2.50 ohm on the taper
xgo23   OUT23 VDDT2 VSS   rppd w=1u l=3.6u         ; 1000 ohm, Z0^2/R
xcpo23  OUT23 VSS         cap_cmim w=2.79u l=2.79u ; 12.1 fF, 50 fF with the arm and its wiring
xso24   OUTL24 OUT24 VSS  rppd w=72.72u l=0.5u     ; 2.75 ohm on the taper
xgo24   OUT24 VDDT2 VSS   rppd w=1u l=3.245u       ; 909 ohm, Z0^2/R
xcpo24  OUT24 VSS         cap_cmim w=3.14u l=3.14u ; 15.3 fF, 50 fF with the arm and its wiring
xso25   OUTL25 OUT25 VSS  rppd w=66.66u l=0.5u     ; 3.00 ohm on the taper
xgo25   OUT25 VDDT2 VSS   rppd w=1u l=2.955u       ; 833 ohm, Z0^2/R
xcpo25  OUT25 VSS         cap_cmim w=3.4u l=3.4u   ; 17.9 fF, 50 fF with the arm and its wiring
xso26   OUTL26 OUT26 VSS  rppd w=61.53u l=0.5u     ; 3.25 ohm on the taper
xgo26   OUT26 VDDT2 VSS   rppd w=1u l=2.705u       ; 769 ohm, Z0^2/R
xcpo26  OUT26 VSS         cap_cmim w=3.61u l=3.61u ; 20.1 fF, 50 fF with the arm and its wiring
xso27   OUTL27 OUT27 VSS  rppd w=57.14u l=0.5u     ; 3.50 ohm on the taper
xgo27   OUT27 VDDT2 VSS   rppd w=1u l=2.495u       ; 714 ohm, Z0^2/R
xcpo27  OUT27 VSS         cap_cmim w=3.79u l=3.79u ; 22.2 fF, 50 fF with the arm and its wiring
xso28   OUTL28 OUT28 VSS  rppd w=53.33u l=0.5u     ; 3.75 ohm on the taper
xgo28   OUT28 VDDT2 VSS   rppd w=1u l=2.31u        ; 667 ohm, Z0^2/R
xcpo28  OUT28 VSS         cap_cmim w=3.93u l=3.93u ; 23.8 fF, 50 fF with the arm and its wiring
xso29   OUTL29 OUT29 VSS  rppd w=50u l=0.5u        ; 4.00 ohm on the taper
xgo29   OUT29 VDDT2 VSS   rppd w=1u l=2.145u       ; 625 ohm, Z0^2/R
xcpo29  OUT29 VSS         cap_cmim w=4.05u l=4.05u ; 25.3 fF, 50 fF with the arm and its wiring
xso30   OUTL30 OUT30 VSS  rppd w=47.05u l=0.5u     ; 4.25 ohm on the taper
xgo30   OUT30 VDDT2 VSS   rppd w=1u l=2.005u       ; 588 ohm, Z0^2/R
xcpo30  OUT30 VSS         cap_cmim w=4.15u l=4.15u ; 26.5 fF, 50 fF with the arm and its wiring
xso31   OUTL31 OUT31 VSS  rppd w=44.44u l=0.5u     ; 4.50 ohm on the taper
xgo31   OUT31 VDDT2 VSS   rppd w=1u l=1.88u        ; 556 ohm, Z0^2/R
xcpo31  OUT31 VSS         cap_cmim w=4.24u l=4.24u ; 27.6 fF, 50 fF with the arm and its wiring
xso32   OUTL32 OUT32 VSS  rppd w=42.1u l=0.5u      ; 4.75 ohm on the taper
xgo32   OUT32 VDDT2 VSS   rppd w=1u l=1.765u       ; 526 ohm, Z0^2/R
xcpo32  OUT32 VSS         cap_cmim w=4.32u l=4.32u ; 28.7 fF, 50 fF with the arm and its wiring
xso33   OUTL33 OUT33 VSS  rppd w=40u l=0.5u        ; 5.00 ohm on the taper
xgo33   OUT33 VDDT2 VSS   rppd w=1u l=1.665u       ; 500 ohm, Z0^2/R
xcpo33  OUT33 VSS         cap_cmim w=4.39u l=4.39u ; 29.6 fF, 50 fF with the arm and its wiring
xso34   OUTL34 OUT34 VSS  rppd w=38.09u l=0.5u     ; 5.25 ohm on the taper
xgo34   OUT34 VDDT2 VSS   rppd w=1u l=1.57u        ; 476 ohm, Z0^2/R
xcpo34  OUT34 VSS         cap_cmim w=4.46u l=4.46u ; 30.6 fF, 50 fF with the arm and its wiring
xso35   OUTL35 OUT35 VSS  rppd w=36.36u l=0.5u     ; 5.50 ohm on the taper
xgo35   OUT35 VDDT2 VSS   rppd w=1u l=1.49u        ; 455 ohm, Z0^2/R
xcpo35  OUT35 VSS         cap_cmim w=4.51u l=4.51u ; 31.2 fF, 50 fF with the arm and its wiring
xso36   OUTL36 OUT36 VSS  rppd w=34.78u l=0.5u     ; 5.75 ohm on the taper
xgo36   OUT36 VDDT2 VSS   rppd w=1u l=1.41u        ; 435 ohm, Z0^2/R
xcpo36  OUT36 VSS         cap_cmim w=4.56u l=4.56u ; 31.9 fF, 50 fF with the arm and its wiring
xso37   OUTL37 OUT37 VSS  rppd w=33.33u l=0.5u     ; 6.00 ohm on the taper
xgo37   OUT37 VDDT2 VSS   rppd w=1u l=1.34u        ; 417 ohm, Z0^2/R
xcpo37  OUT37 VSS         cap_cmim w=4.61u l=4.61u ; 32.6 fF, 50 fF with the arm and its wiring
xso38   OUTL38 OUT38 VSS  rppd w=32u l=0.5u        ; 6.25 ohm on the taper
xgo38   OUT38 VDDT2 VSS   rppd w=2u l=2.815u       ; 400 ohm, Z0^2/R
xcpo38  OUT38 VSS         cap_cmim w=4.62u l=4.62u ; 32.8 fF, 50 fF with the arm and its wiring
xso39   OUTL39 OUT39 VSS  rppd w=30.77u l=0.5u     ; 6.50 ohm on the taper
xgo39   OUT39 VDDT2 VSS   rppd w=2u l=2.695u       ; 385 ohm, Z0^2/R
xcpo39  OUT39 VSS         cap_cmim w=4.66u l=4.66u ; 33.3 fF, 50 fF with the arm and its wiring
xso40   OUTL40 OUT40 VSS  rppd w=29.63u l=0.5u     ; 6.75 ohm on the taper
xgo40   OUT40 VDDT2 VSS   rppd w=2u l=2.59u        ; 370 ohm, Z0^2/R
xcpo40  OUT40 VSS         cap_cmim w=4.69u l=4.69u ; 33.7 fF, 50 fF with the arm and its wiring
xso41   OUTL41 OUT41 VSS  rppd w=28.57u l=0.5u     ; 7.00 ohm on the taper
xgo41   OUT41 VDDT2 VSS   rppd w=2u l=2.485u       ; 357 ohm, Z0^2/R
xcpo41  OUT41 VSS         cap_cmim w=4.73u l=4.73u ; 34.3 fF, 50 fF with the arm and its wiring
xso42   OUTL42 OUT42 VSS  rppd w=27.58u l=0.5u     ; 7.25 ohm on the taper
xgo42   OUT42 VDDT2 VSS   rppd w=2u l=2.39u        ; 345 ohm, Z0^2/R
xcpo42  OUT42 VSS         cap_cmim w=4.76u l=4.76u ; 34.7 fF, 50 fF with the arm and its wiring
xso43   OUTL43 OUT43 VSS  rppd w=26.66u l=0.5u     ; 7.50 ohm on the taper
xgo43   OUT43 VDDT2 VSS   rppd w=2u l=2.3u         ; 333 ohm, Z0^2/R
xcpo43  OUT43 VSS         cap_cmim w=4.79u l=4.79u ; 35.2 fF, 50 fF with the arm and its wiring
xso44   OUTL44 OUT44 VSS  rppd w=25.8u l=0.5u      ; 7.75 ohm on the taper
xgo44   OUT44 VDDT2 VSS   rppd w=2u l=2.22u        ; 323 ohm, Z0^2/R
xcpo44  OUT44 VSS         cap_cmim w=4.81u l=4.81u ; 35.5 fF, 50 fF with the arm and its wiring
xso45   OUTL45 OUT45 VSS  rppd w=25u l=0.5u        ; 8.00 ohm on the taper
xgo45   OUT45 VDDT2 VSS   rppd w=1u l=2.145u       ; 625 ohm, twice Z0^2/R, half section

* ----------------------------------------------------------------------------
* Terminations and decaps
* ----------------------------------------------------------------------------

* Each far end is a 50 ohm rsil to VDDT. The stretch returns its echo so far
* down that the rsil corners and temperature slope (rho of +0.17 to -0.19)
* move the relative delay by less than 0.15 ps, so no pad is needed.
xrd1  IN41  VDDT1 VSS rsil w=4u l=27.5u           ; R_d1, 50.1 ohm
xrd2  OUT45 VDDT2 VSS rsil w=4u l=27.5u           ; R_d2, 50.1 ohm

* Each far end returns through its decap, which is also the series
* capacitance that cancels the reactive part of the lossy ladder's image
* impedance. Five 29 um cmim squares make 6.3 pF on each end.
xdec1a VDDT1 VSS cap_cmim w=29u l=29u
xdec1b VDDT1 VSS cap_cmim w=29u l=29u
xdec1c VDDT1 VSS cap_cmim w=29u l=29u
xdec1d VDDT1 VSS cap_cmim w=29u l=29u
xdec1e VDDT1 VSS cap_cmim w=29u l=29u

xdec2a VDDT2 VSS cap_cmim w=29u l=29u
xdec2b VDDT2 VSS cap_cmim w=29u l=29u
xdec2c VDDT2 VSS cap_cmim w=29u l=29u
xdec2d VDDT2 VSS cap_cmim w=29u l=29u
xdec2e VDDT2 VSS cap_cmim w=29u l=29u

.ends ttd_core
