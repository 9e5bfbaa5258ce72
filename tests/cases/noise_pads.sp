Resistive pads between 50 ohm ports, one a state
* ============================================================================
* noise_pads.sp    Known noise figures of resistive pads
* ============================================================================

* State k puts 25 k ohm in series between the ports. With a noiseless load
* at 290 K the noise factor is 1 + k/2, the inverse of the available gain.

.param rseries=1m
vport1 src1 0 dc 0 ac 1
rport1 src1 p1 50
rpad   p1 p2 {rseries}
rport2 p2 0 50 noisy=0

.temp 16.85
.option keepopinfo

.control
set num_threads=1
set suffix = .raw
foreach state 0 1 2 3 4 5 6 7
  let r = 25*$state + 1e-3
  alterparam rseries = $&r
  reset
  noise v(p2) vport1 lin 25 16e9 28e9
  set name = noise_$state
  setplot previous
  write $name$suffix inoise_spectrum onoise_spectrum
end
.endc
.end
