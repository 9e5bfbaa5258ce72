Yamuna-Delay noise figure of each state
* ============================================================================
* noise.sp    Noise figure of each state over 16 to 28 GHz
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
* Port fixture as in the sparam bench
* ----------------------------------------------------------------------------

* The load is the receiver of a noise figure measurement, so its own noise
* is left out (noisy=0). Counted, it would add 1/|S21|^2 to the noise
* factor, about 2 at -3 dB.
vport1 src1 0 dc 0 ac 1
rport1 src1 p1 50
cport1 p1 rf_in 10p
vport2 src2 0 dc 0 ac 0
rport2 src2 p2 50 noisy=0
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

* KLU breaks .noise in this ngspice, so the deck asks for Sparse.
.option sparse
.option keepopinfo

* inoise_spectrum is the noise at p2 referred to vport1, the EMF behind
* rport1, in V/sqrt(Hz). It holds the macro's noise and that of rport1 at
* the run's temperature, so tcl/noise_post.tcl takes
* NF = 10 log10(inoise^2 / (4 k 290 K 50 ohm)) with no correction. At 105 C
* the source resistor alone adds 10 log10(378/290) = 1.15 dB over a source
* held at 290 K, and at -40 C it takes 0.95 dB off.
.control
set num_threads=1
set suffix = .raw
setplot const
let alive = 0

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
  noise v(p2) vport1 lin 25 16e9 28e9
  set name = noise_$state

  * ngspice skipped plot numbers in a tt run (no op3), so the operating point
  * and the spectrum are reached by stepping back from the integrated noise.
  * A wrong step names a missing vector, which is an error.
  setplot previous
  setplot previous
  let const.alive = v(xdut.vb) gt 0.6
  setplot next

  * A state whose bias core is off writes no spectrum, so the post script
  * fails on it instead of printing a figure.
  if const.alive
    write $name$suffix inoise_spectrum onoise_spectrum
  else
    echo "state $state: VB below 0.6 V, bias core off"
  end
end
.endc
