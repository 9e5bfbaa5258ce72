Yamuna-Delay model parameters, S21 and FLAG of every state
* ============================================================================
* model_ac.sp    Port-1 S21 and FLAG of each state
* ============================================================================

.include @header@
.include @netlist@
.include @blocks@

* ----------------------------------------------------------------------------
* Supply and port fixture
* ----------------------------------------------------------------------------

vsupply supply 0 {vdd}
lpin    supply vdd_pin 1n
rpin    vdd_pin vdd 0.1
vground vss 0 0

vport1 src1 0 dc 0 ac 1
rport1 src1 p1 50
cport1 p1 rf_in 10p
cport2 rf_out p2 10p
rport2 p2 0 50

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
rsel0 sel0_drv sel0 1k
rsel1 sel1_drv sel1 1k
rsel2 sel2_drv sel2 1k
rsel3 sel3_drv sel3 1k
rsel4 sel4_drv sel4 1k
rsel5 sel5_drv sel5 1k
rsel6 sel6_drv sel6 1k
rsel7 sel7_drv sel7 1k
cflag flag vss 5f

xdut rf_in rf_out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 flag vdd vss yamuna_ttd

* Operating point
* Gmin stepping fails at ss_cold and source stepping at the warm corners, so
* both are tried, with more iterations a step, before the transient fallback.
.option keepopinfo gminsteps=1 srcsteps=1 itl2=200 gminfactor=100

.control
set num_threads=1
set suffix = .raw
setplot const
let analyses = 0

* The two-tap case needs its operating point only, for the FLAG it gives.
foreach state 0 1 2 3 4 5 6 7 off two
  alterparam s0=0
  alterparam s1=0
  alterparam s2=0
  alterparam s3=0
  alterparam s4=0
  alterparam s5=0
  alterparam s6=0
  alterparam s7=0
  strcmp is_off $state off
  strcmp is_two $state two
  if $is_two eq 0
    alterparam s0=1
    alterparam s7=1
  else
    if $is_off ne 0
      alterparam s$state=1
    end
  end
  reset

  if $is_two eq 0
    op
    echo "flag_v $state $&v(flag)"
    echo "vb_v $state $&v(xdut.vb)"
  else
    ac lin 123 15.9e9 28.1e9
    set name = ac_$state
    write $name$suffix v(p2)
    let const.analyses = const.analyses + 1
    setplot op$&const.analyses
    echo "flag_v $state $&v(flag)"
    echo "vb_v $state $&v(xdut.vb)"
  end
end
.endc

.end
