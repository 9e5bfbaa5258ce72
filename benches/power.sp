Yamuna-Delay supply power with one path on
* ============================================================================
* power.sp    Supply power in each state, from a transient
* ============================================================================

.include ../spice/yamuna_ttd.spice

vsupply supply 0 {vdd}
lpin    supply vdd_pin 1n
rpin    vdd_pin vdd 0.1
vground vss 0 0

* ports terminated as in the system
rport1 p1 0 50
cport1 p1 rf_in 10p
rport2 p2 0 50
cport2 p2 rf_out 10p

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

.control
set num_threads=1

* The idle current is averaged late in a transient, because a failed
* operating point would otherwise pass as a settled one.
foreach state 0 1 2 3 4 5 6 7
  alterparam s0=0
  alterparam s1=0
  alterparam s2=0
  alterparam s3=0
  alterparam s4=0
  alterparam s5=0
  alterparam s6=0
  alterparam s7=0
  alterparam s$state=1
  reset
  tran 1n 1u
  meas tran supply_current avg i(vsupply) from=0.8u to=1u
  meas tran supply_volts avg v(supply) from=0.8u to=1u
  let power = -1e3*supply_current*supply_volts
  echo "power_mw = $&power"
end
.endc
