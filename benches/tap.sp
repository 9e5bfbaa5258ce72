Yamuna-Delay tap on a short piece of each line
* ============================================================================
* tap.sp    Tap on-gain, off-state coupling and V_CE, both sizes
* ============================================================================

.include ../models/line_inductor.lib
.include ../spice/ttd_tap.spice
.include ../spice/opamp.spice
.include ../spice/ptat_bias.spice
.include ../spice/window.spice

* ----------------------------------------------------------------------------
* Supply, bias and sense load
* ----------------------------------------------------------------------------

vsupply supply 0 {vdd}
lpin    supply vdd_pin 1n
rpin    vdd_pin vdd 0.1
vground vss 0 0

xbias vb iref_lo iref_hi vdd vss ptat_bias
xwin  sense iref_lo iref_hi flag vdd vss window
cflag flag vss 5f

.param on=1
vsel sel_drv 0 {on*vdd}
rsel sel_drv sel 200

* ----------------------------------------------------------------------------
* Line pieces, one section each side of the tap, terminated in rsil 50 ohm
* ----------------------------------------------------------------------------

* The pieces end on the bench supply itself, so that nothing but the tap
* couples one line to the other. VDD keeps the two termination decaps of
* the core, which ground the cascode gates at RF.
xdec1  vddt1 vss cap_cmim w=65u l=65u
xdec2  vddt2 vss cap_cmim w=65u l=65u
rst1   vddt1 vdd 0.2
rst2   vddt2 vdd 0.2

* four-unit tap, C_D 150 fF (tap 0)
vport1 src1 0 dc 0 ac 1
rport1 src1 p1 50
cport1 p1 a_in 10p
xla1   a_in  a_node line_inductor
xla2   a_node a_end line_inductor
xcpa   a_node vss cap_cmim w=4.31u l=4.31u
xrta   a_end supply vss rsil w=4u l=27.5u
rport2 p2 0 50
cport2 p2 a_out 10p
xla3   a_out  a_onode line_inductor
xla4   a_onode a_oend line_inductor
xcpao  a_onode vss cap_cmim w=3.90u l=3.90u
xrtao  a_oend supply vss rsil w=4u l=27.5u
xtapa  a_node a_onode vb sel sense vdd vss ttd_tap4 cd_side=9.95u

* five-unit tap, C_D 220 fF (tap 7), its sense unit parked on VDD
vport3 src3 0 dc 0 ac 1
rport3 src3 p3 50
cport3 p3 b_in 10p
xlb1   b_in  b_node line_inductor
xlb2   b_node b_end line_inductor
xcpb   b_node vss cap_cmim w=4.02u l=4.02u
xrtb   b_end supply vss rsil w=4u l=27.5u
rport4 p4 0 50
cport4 p4 b_out 10p
xlb3   b_out  b_onode line_inductor
xlb4   b_onode b_oend line_inductor
xcpbo  b_onode vss cap_cmim w=3.90u l=3.90u
xrtbo  b_oend supply vss rsil w=4u l=27.5u
xtapb  b_node b_onode vb sel vdd vdd vss ttd_tap5 cd_side=12.06u

.control
set num_threads=1

* on-gain, then off coupling through the node impedance Z0/2
foreach state 1 0
  alterparam on=$state
  reset
  op
  set started = 0
  if v(vb) gt 0.6
    set started = 1
  end

  * Main units' V_CE, printed only from a started bias
  if $state eq 1 & $started eq 1
    let vce_a = v(xtapa.coll) - v(vss)
    let vce_b = v(xtapb.coll) - v(vss)
    echo "main_vce_v = $&vce_a"
    echo "main_vce_v = $&vce_b"
  end
  ac lin 3 16e9 28e9
  let gain_a = 2*mag(v(p2))
  let gain_b = 2*mag(v(p4))
  let index = 0
  while index lt 3
    let f = frequency[index]
    let ga = gain_a[index]
    let gb = gain_b[index]
    if $state eq 1
      let on_a = db(ga) - 100*(1 - $started)
      let on_b = db(gb) - 100*(1 - $started)
      echo "on_s21_db = $&on_a"
      echo "on_s21_db = $&on_b"
    else
      let off_a = 1e15*ga/(2*pi*real(f)*25)
      let off_b = 1e15*gb/(2*pi*real(f)*25)
      echo "off_coupling_ff = $&off_a"
      echo "off_coupling_ff = $&off_b"
    end
    let index = index + 1
  end
end
.endc
