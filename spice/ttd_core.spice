* ============================================================================
* ttd_core.spice    Drawn core: taps, line shunts, terminations
* ============================================================================

* Every line node holds 50 fF in all: C_P plus the off-state load of its tap
* (C_D in series with the off base) plus 4 fF of estimated wiring, which the
* top adds. The port nodes and the far-end nodes hold half of that, so the
* ladder is matched at its mid-shunt image impedance. The output line runs
* four sections past the last tap, a quarter period at 22 GHz, so that the
* two far-end echoes arrive in antiphase.

.subckt ttd_core IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VB SENSE VDD VDDT1 VDDT2 VSS

* ----------------------------------------------------------------------------
* Taps
* ----------------------------------------------------------------------------

xtap0 IN1 OUT1 VB SEL0 SENSE VDD VSS ttd_tap4 cd_side=9.95u   ; C_D 150 fF
xtap1 IN2 OUT2 VB SEL1 SENSE VDD VSS ttd_tap4 cd_side=10.43u  ; C_D 165 fF
xtap2 IN3 OUT3 VB SEL2 SENSE VDD VSS ttd_tap4 cd_side=11.35u  ; C_D 195 fF
xtap3 IN4 OUT4 VB SEL3 SENSE VDD VSS ttd_tap4 cd_side=12.33u  ; C_D 230 fF
xtap4 IN5 OUT5 VB SEL4 SENSE VDD VSS ttd_tap5 cd_side=10.27u  ; C_D 160 fF
xtap5 IN6 OUT6 VB SEL5 SENSE VDD VSS ttd_tap5 cd_side=10.75u  ; C_D 175 fF
xtap6 IN7 OUT7 VB SEL6 SENSE VDD VSS ttd_tap5 cd_side=11.49u  ; C_D 200 fF
xtap7 IN8 OUT8 VB SEL7 SENSE VDD VSS ttd_tap5 cd_side=12.06u  ; C_D 220 fF

* ----------------------------------------------------------------------------
* Input line shunts
* ----------------------------------------------------------------------------

xcpi0 IN0 VSS cap_cmim w=4.03u l=4.03u    ; 25 fF, half section at the port
xcpi1 IN1 VSS cap_cmim w=4.31u l=4.31u    ; 28.5 fF, tap 0 off load 17.5 fF
xcpi2 IN2 VSS cap_cmim w=4.29u l=4.29u    ; 28.3 fF
xcpi3 IN3 VSS cap_cmim w=4.27u l=4.27u    ; 28.0 fF
xcpi4 IN4 VSS cap_cmim w=4.25u l=4.25u    ; 27.8 fF
xcpi5 IN5 VSS cap_cmim w=4.08u l=4.08u    ; 25.7 fF, tap 4 off load 20.3 fF
xcpi6 IN6 VSS cap_cmim w=4.07u l=4.07u    ; 25.4 fF
xcpi7 IN7 VSS cap_cmim w=4.04u l=4.04u    ; 25.1 fF
xcpi8 IN8 VSS cap_cmim w=4.02u l=4.02u    ; 24.9 fF
xcpi9 IN9 VSS cap_cmim w=3.69u l=3.69u    ; 21 fF, half section at the termination

* ----------------------------------------------------------------------------
* Output line shunts
* ----------------------------------------------------------------------------

xcpo0  OUT0  VSS cap_cmim w=4.03u l=4.03u ; 25 fF, half section at the port
xcpo1  OUT1  VSS cap_cmim w=4.27u l=4.27u ; 28 fF, cascode drain 18 fF
xcpo2  OUT2  VSS cap_cmim w=4.27u l=4.27u
xcpo3  OUT3  VSS cap_cmim w=4.27u l=4.27u
xcpo4  OUT4  VSS cap_cmim w=4.27u l=4.27u
xcpo5  OUT5  VSS cap_cmim w=4.27u l=4.27u
xcpo6  OUT6  VSS cap_cmim w=4.27u l=4.27u
xcpo7  OUT7  VSS cap_cmim w=4.27u l=4.27u
xcpo8  OUT8  VSS cap_cmim w=4.27u l=4.27u
xcpo9  OUT9  VSS cap_cmim w=5.48u l=5.48u ; 46 fF, offset sections carry no tap
xcpo10 OUT10 VSS cap_cmim w=5.48u l=5.48u
xcpo11 OUT11 VSS cap_cmim w=5.48u l=5.48u
xcpo12 OUT12 VSS cap_cmim w=5.48u l=5.48u
xcpo13 OUT13 VSS cap_cmim w=3.69u l=3.69u ; 21 fF, half section at the termination

* ----------------------------------------------------------------------------
* Terminations and decaps
* ----------------------------------------------------------------------------

* Each far end is a 10 dB rppd T pad ahead of a 50 ohm rsil. The pad cuts
* the rsil echo by 20 dB, so the end follows the rppd spread instead of the
* rsil temperature slope. The shunt arm returns to VDDT, not VSS, to avoid
* about 11 mA of DC a line, and the DC path stays near 51 ohm. The pad sits
* 2% above its match, which balances the steps with bcs passives at -40 C
* against the relative delay at tt.
xpa1  IN9   pad1  VSS rppd w=12u l=0.953u         ; series arm, 26.5 ohm
xpb1  pad1  end1  VSS rppd w=12u l=0.953u
xps1  pad1  VDDT1 VSS rppd w=12u l=1.385u         ; shunt arm, 35.8 ohm
xrd1  end1  VDDT1 VSS rsil w=4u l=27.5u           ; R_d1, 50.1 ohm

xpa2  OUT13 pad2  VSS rppd w=12u l=0.953u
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
