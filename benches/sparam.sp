Yamuna-Delay S-parameters, eight states and all-off
* ============================================================================
* sparam.sp    Whole-macro S-parameters with the port fixture
* ============================================================================

.include ../spice/yamuna_ttd.spice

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

xdut rf_in rf_out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 flag vdd vss yamuna_ttd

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
