Yamuna-Delay input 1 dB compression at 22 GHz, state 0
* ============================================================================
* p1db.sp    Power sweep at 22 GHz, one transient a level
* ============================================================================

.include ../spice/yamuna_ttd.spice

vsupply supply 0 {vdd}
lpin    supply vdd_pin 1n
rpin    vdd_pin vdd 0.1
vground vss 0 0

* ----------------------------------------------------------------------------
* 22 GHz source behind 50 ohm, level in dBm of available power
* ----------------------------------------------------------------------------

.param level_dbm=-30
.param amplitude={2*sqrt(2*50*1e-3*10**(level_dbm/10))}
vport1 src 0 dc 0 sin(0 {amplitude} 22g)
rport1 src p1 50
cport1 p1 rf_in 10p
rport2 p2 0 50
cport2 p2 rf_out 10p

vsel0 sel0_drv 0 {vdd}
rsel0 sel0_drv sel0 200
rsel1 sel1 0 200
rsel2 sel2 0 200
rsel3 sel3 0 200
rsel4 sel4 0 200
rsel5 sel5 0 200
rsel6 sel6 0 200
rsel7 sel7 0 200
cflag flag vss 5f

xdut rf_in rf_out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 flag vdd vss yamuna_ttd

* Levels
* The small-signal gain comes from -30 dBm and the 1 dB point is
* interpolated between -12 and -9 dBm, where the compression runs at tt.
* Levels above -9 dBm took the longest runs and are left out. If the
* compression moves past -9 dBm, the post script finds no crossing and fails.
.control
set num_threads=1
let index = 0
foreach level -30 -21 -15 -12 -9
  alterparam level_dbm=$level
  reset
  tran 1p 4n 0 1p
  set name = p1db_$&index
  set suffix = .raw
  write $name$suffix v(src) v(p2)
  let index = index + 1
end
.endc
