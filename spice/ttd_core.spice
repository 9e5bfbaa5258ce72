* ============================================================================
* ttd_core.spice    Drawn core: taps, line shunts, terminations
* ============================================================================

* Every line node holds 50 fF in all: C_P plus the off-state load of its tap
* (C_D in series with the off base) plus the extracted wiring of the drawn
* core. The port nodes and the last stretch nodes hold half of that, so the
* ladder is matched at its mid-shunt image impedance. The output line runs
* four sections past the last tap, a quarter period at 22 GHz, so that the
* two far-end echoes arrive in antiphase.

.subckt ttd_core IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 INL10 IN10 INL11
+ IN11 INL12 IN12 INL13 IN13 INL14 IN14 INL15 IN15 INL16 IN16 INL17 IN17
+ INL18 IN18 INL19 IN19
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13
+ OUTL14 OUT14 OUTL15 OUT15 OUTL16 OUT16 OUTL17 OUT17 OUTL18 OUT18 OUTL19
+ OUT19 OUTL20 OUT20 OUTL21 OUT21 OUTL22 OUT22 OUTL23 OUT23
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VB SENSE VDD VDDT1 VDDT2 VSS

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
* rppd from its node to VDDT. The shunt is Z0^2/(R + 1.15 ohm), counting the
* inductor's own loss, so R/L = G/C holds for the whole series arm and the
* stretch stays at Z0 while it attenuates. R_k rises linearly from a fraction
* of an ohm, because a step in R_k reflects once the resistor corners move R
* and G apart. The shunts return to VDDT, so no DC flows to VSS and the
* output line's DC path stays near Z0.

* Arms below 2.3 ohm are rsil, 7 ohm/sq with 4.5 ohm um at each end, because
* a 0.5 um rppd arm is 200/W ohm um and its heads load the node with about
* 0.45 fF per um of width, which would overfill the section. rsil's spread
* and temperature slope matter little where R_k is that small. Every arm is
* 0.5 um long, the kit's minimum. Each C_P brings its section to 50 fF, as
* measured on the extracted core. The last node of each line is a half
* section of 25 fF besides the pad's series arm (about 6 fF).

* input line, beyond IN9
xsi10  INL10 IN10 VSS rsil w=41.66u l=0.5u     ; 0.30 ohm on the taper, rsil below 2.3 ohm
xgi10  IN10 VDDT1 VSS rppd w=0.5u l=3.08u      ; 1722 ohm, Z0^2/(R + 1.15)
xcpi10 IN10 VSS       cap_cmim w=4.38u l=4.38u ; 29.5 fF, 50 fF with the arm and its wiring
xsi11  INL11 IN11 VSS rsil w=7.81u l=0.5u      ; 1.60 ohm on the taper, rsil below 2.3 ohm
xgi11  IN11 VDDT1 VSS rppd w=1u l=3.245u       ; 908 ohm, Z0^2/(R + 1.15)
xcpi11 IN11 VSS       cap_cmim w=5.35u l=5.35u ; 43.8 fF, 50 fF with the arm and its wiring
xsi12  INL12 IN12 VSS rppd w=68.96u l=0.5u     ; 2.90 ohm on the taper
xgi12  IN12 VDDT1 VSS rppd w=1u l=2.115u       ; 617 ohm, Z0^2/(R + 1.15)
xcpi12 IN12 VSS       cap_cmim w=3.31u l=3.31u ; 17.0 fF, 50 fF with the arm and its wiring
xsi13  INL13 IN13 VSS rppd w=47.62u l=0.5u     ; 4.20 ohm on the taper
xgi13  IN13 VDDT1 VSS rppd w=1u l=1.535u       ; 467 ohm, Z0^2/(R + 1.15)
xcpi13 IN13 VSS       cap_cmim w=4.14u l=4.14u ; 26.4 fF, 50 fF with the arm and its wiring
xsi14  INL14 IN14 VSS rppd w=36.36u l=0.5u     ; 5.50 ohm on the taper
xgi14  IN14 VDDT1 VSS rppd w=2u l=2.63u        ; 376 ohm, Z0^2/(R + 1.15)
xcpi14 IN14 VSS       cap_cmim w=4.48u l=4.48u ; 30.8 fF, 50 fF with the arm and its wiring
xsi15  INL15 IN15 VSS rppd w=29.41u l=0.5u     ; 6.80 ohm on the taper
xgi15  IN15 VDDT1 VSS rppd w=2u l=2.155u       ; 314 ohm, Z0^2/(R + 1.15)
xcpi15 IN15 VSS       cap_cmim w=4.7u l=4.7u   ; 33.9 fF, 50 fF with the arm and its wiring
xsi16  INL16 IN16 VSS rppd w=24.69u l=0.5u     ; 8.10 ohm on the taper
xgi16  IN16 VDDT1 VSS rppd w=2u l=1.815u       ; 270 ohm, Z0^2/(R + 1.15)
xcpi16 IN16 VSS       cap_cmim w=4.85u l=4.85u ; 36.1 fF, 50 fF with the arm and its wiring
xsi17  INL17 IN17 VSS rppd w=21.27u l=0.5u     ; 9.40 ohm on the taper
xgi17  IN17 VDDT1 VSS rppd w=2u l=1.56u        ; 237 ohm, Z0^2/(R + 1.15)
xcpi17 IN17 VSS       cap_cmim w=4.95u l=4.95u ; 37.5 fF, 50 fF with the arm and its wiring
xsi18  INL18 IN18 VSS rppd w=18.69u l=0.5u     ; 10.70 ohm on the taper
xgi18  IN18 VDDT1 VSS rppd w=2u l=1.355u       ; 211 ohm, Z0^2/(R + 1.15)
xcpi18 IN18 VSS       cap_cmim w=5.03u l=5.03u ; 38.8 fF, 50 fF with the arm and its wiring
xsi19  INL19 IN19 VSS rppd w=16.66u l=0.5u     ; 12.00 ohm on the taper
xgi19  IN19 VDDT1 VSS rppd w=2u l=2.665u       ; 380 ohm, twice Z0^2/(R + 1.15), half section
xcpi19 IN19 VSS       cap_cmim w=2.3u l=2.3u   ; 8.3 fF, 25 fF with the arm and its wiring, half section

* output line, beyond OUT13
xso14  OUTL14 OUT14 VSS rsil w=41.66u l=0.5u     ; 0.30 ohm on the taper, rsil below 2.3 ohm
xgo14  OUT14 VDDT2 VSS  rppd w=0.5u l=3.08u      ; 1722 ohm, Z0^2/(R + 1.15)
xcpo14 OUT14 VSS        cap_cmim w=4.38u l=4.38u ; 29.5 fF, 50 fF with the arm and its wiring
xso15  OUTL15 OUT15 VSS rsil w=7.81u l=0.5u      ; 1.60 ohm on the taper, rsil below 2.3 ohm
xgo15  OUT15 VDDT2 VSS  rppd w=1u l=3.245u       ; 908 ohm, Z0^2/(R + 1.15)
xcpo15 OUT15 VSS        cap_cmim w=5.35u l=5.35u ; 43.8 fF, 50 fF with the arm and its wiring
xso16  OUTL16 OUT16 VSS rppd w=68.96u l=0.5u     ; 2.90 ohm on the taper
xgo16  OUT16 VDDT2 VSS  rppd w=1u l=2.115u       ; 617 ohm, Z0^2/(R + 1.15)
xcpo16 OUT16 VSS        cap_cmim w=3.31u l=3.31u ; 17.0 fF, 50 fF with the arm and its wiring
xso17  OUTL17 OUT17 VSS rppd w=47.62u l=0.5u     ; 4.20 ohm on the taper
xgo17  OUT17 VDDT2 VSS  rppd w=1u l=1.535u       ; 467 ohm, Z0^2/(R + 1.15)
xcpo17 OUT17 VSS        cap_cmim w=4.14u l=4.14u ; 26.4 fF, 50 fF with the arm and its wiring
xso18  OUTL18 OUT18 VSS rppd w=36.36u l=0.5u     ; 5.50 ohm on the taper
xgo18  OUT18 VDDT2 VSS  rppd w=2u l=2.63u        ; 376 ohm, Z0^2/(R + 1.15)
xcpo18 OUT18 VSS        cap_cmim w=4.48u l=4.48u ; 30.8 fF, 50 fF with the arm and its wiring
xso19  OUTL19 OUT19 VSS rppd w=29.41u l=0.5u     ; 6.80 ohm on the taper
xgo19  OUT19 VDDT2 VSS  rppd w=2u l=2.155u       ; 314 ohm, Z0^2/(R + 1.15)
xcpo19 OUT19 VSS        cap_cmim w=4.7u l=4.7u   ; 33.9 fF, 50 fF with the arm and its wiring
xso20  OUTL20 OUT20 VSS rppd w=24.69u l=0.5u     ; 8.10 ohm on the taper
xgo20  OUT20 VDDT2 VSS  rppd w=2u l=1.815u       ; 270 ohm, Z0^2/(R + 1.15)
xcpo20 OUT20 VSS        cap_cmim w=4.85u l=4.85u ; 36.1 fF, 50 fF with the arm and its wiring
xso21  OUTL21 OUT21 VSS rppd w=21.27u l=0.5u     ; 9.40 ohm on the taper
xgo21  OUT21 VDDT2 VSS  rppd w=2u l=1.56u        ; 237 ohm, Z0^2/(R + 1.15)
xcpo21 OUT21 VSS        cap_cmim w=4.95u l=4.95u ; 37.5 fF, 50 fF with the arm and its wiring
xso22  OUTL22 OUT22 VSS rppd w=18.69u l=0.5u     ; 10.70 ohm on the taper
xgo22  OUT22 VDDT2 VSS  rppd w=2u l=1.355u       ; 211 ohm, Z0^2/(R + 1.15)
xcpo22 OUT22 VSS        cap_cmim w=5.03u l=5.03u ; 38.8 fF, 50 fF with the arm and its wiring
xso23  OUTL23 OUT23 VSS rppd w=16.66u l=0.5u     ; 12.00 ohm on the taper
xgo23  OUT23 VDDT2 VSS  rppd w=2u l=2.665u       ; 380 ohm, twice Z0^2/(R + 1.15), half section
xcpo23 OUT23 VSS        cap_cmim w=2.3u l=2.3u   ; 8.3 fF, 25 fF with the arm and its wiring, half section

* ----------------------------------------------------------------------------
* Terminations and decaps
* ----------------------------------------------------------------------------

* Each far end is a 10 dB rppd T pad ahead of a 50 ohm rsil. The pad cuts
* the rsil echo by 20 dB, so the end follows the rppd spread instead of the
* rsil temperature slope. The shunt arm returns to VDDT, not VSS, to avoid
* about 11 mA of DC a line, and the DC path stays near 51 ohm. The pad sits
* 2% above its match, which balances the steps with bcs passives at -40 C
* against the relative delay at tt.
xpa1  IN19  pad1  VSS rppd w=12u l=0.953u         ; series arm, 26.5 ohm
xpb1  pad1  end1  VSS rppd w=12u l=0.953u
xps1  pad1  VDDT1 VSS rppd w=12u l=1.385u         ; shunt arm, 35.8 ohm
xrd1  end1  VDDT1 VSS rsil w=4u l=27.5u           ; R_d1, 50.1 ohm

xpa2  OUT23 pad2  VSS rppd w=12u l=0.953u
xpb2  pad2  end2  VSS rppd w=12u l=0.953u
xps2  pad2  VDDT2 VSS rppd w=12u l=1.385u
xrd2  end2  VDDT2 VSS rsil w=4u l=27.5u           ; R_d2, 50.1 ohm

* The whole pad returns through its decap, which is also the series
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
