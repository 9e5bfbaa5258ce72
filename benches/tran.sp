Yamuna-Delay whole-circuit transient, decoder in d_cosim
* ============================================================================
* tran.sp    Every delay state with a 22 GHz burst each
* ============================================================================

.include ../spice/yamuna_ttd.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.param preamble = 50n
.param period   = 150n
.param edge     = 100p
.param delay    = 100n
.param sample   = 140n
.param idle_lo  = 60n
.param idle_hi  = 95n
.param freq     = 22g
.param cycles   = 10
.param amp      = 20m
.param tburst   = {cycles / freq}
.param grid     = 2p
.param span     = 800p
.param tstop    = {preamble + 9 * period}

.csparam preamble = {preamble}
.csparam period   = {period}
.csparam level    = {vdd}
.csparam sample   = {sample}
.csparam idle_lo  = {idle_lo}
.csparam idle_hi  = {idle_hi}

* ----------------------------------------------------------------------------
* Supply and pin model
* ----------------------------------------------------------------------------

vsupply supply 0   {vdd}
rpin    supply pin 0.1
lpin    pin    vdd 1n

* ----------------------------------------------------------------------------
* RF ports
* ----------------------------------------------------------------------------

* One Hann-shaped burst of the carrier. The grid source adds a breakpoint
* every 2 ps in the burst window only, because step control alone lets a
* 20 mV signal through at steps far too coarse for 22 GHz.
.subckt burst plus minus start=0
bwave plus minus v = (time > start && time < start + tburst)
+ ? amp * sin(2 * pi * freq * (time - start)) * 0.5 * (1 - cos(2 * pi * (time - start) / tburst))
+ : 0
vgrid grid 0 pulse(0 1 {start - 40p} {grid} {grid} {grid} {4 * grid} {floor(span / (4 * grid))})
rgrid grid 0 1k
.ends

xburst0 src b1  burst start={preamble + 0 * period + delay}
xburst1 b1  b2  burst start={preamble + 1 * period + delay}
xburst2 b2  b3  burst start={preamble + 2 * period + delay}
xburst3 b3  b4  burst start={preamble + 3 * period + delay}
xburst4 b4  b5  burst start={preamble + 4 * period + delay}
xburst5 b5  b6  burst start={preamble + 5 * period + delay}
xburst6 b6  b7  burst start={preamble + 6 * period + delay}
xburst7 b7  0   burst start={preamble + 7 * period + delay}

rsource src    p1     50
cin     p1     rf_in  10p
cout    rf_out p2     10p
rload   p2     0      50

* ----------------------------------------------------------------------------
* Pins of the logic
* ----------------------------------------------------------------------------

* states 0 to 7 after the preamble, then all-off
vdly0 dly0 0 pulse(0 {vdd} {preamble + period}     {edge} {edge} {period - edge}     {2 * period})
vdly1 dly1 0 pulse(0 {vdd} {preamble + 2 * period} {edge} {edge} {2 * period - edge} {4 * period})
vdly2 dly2 0 pulse(0 {vdd} {preamble + 4 * period} {edge} {edge} {4 * period - edge} {8 * period})
ven   en   0 pwl(0 0 {preamble} 0 {preamble + edge} {vdd} {preamble + 8 * period} {vdd} {preamble + 8 * period + edge} 0)

* ----------------------------------------------------------------------------
* Logic in d_cosim
* ----------------------------------------------------------------------------

* TEST and TCK are tied low, so the sequencer is held clear
ainputs [dly2 dly1 dly0 en 0 0 flag] [d_dly2 d_dly1 d_dly0 d_en d_test d_tck d_flag] pin_in
actrl   [d_dly2 d_dly1 d_dly0 d_en d_test d_tck d_flag]
+       [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_tdo] ttd_ctrl
aoutputs [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+        [drv7 drv6 drv5 drv4 drv3 drv2 drv1 drv0] pin_out

* output resistance of the driving cells
rdrv0 drv0 sel0 1k
rdrv1 drv1 sel1 1k
rdrv2 drv2 sel2 1k
rdrv3 drv3 sel3 1k
rdrv4 drv4 sel4 1k
rdrv5 drv5 sel5 1k
rdrv6 drv6 sel6 1k
rdrv7 drv7 sel7 1k

* input of the flag flop
cflag flag 0 5f

.model ttd_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ttd_ctrl.vvp"]
.model pin_in   adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
.model pin_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=80p t_fall=80p

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

x1 rf_in rf_out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 flag vdd 0 yamuna_ttd

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.save v(src) v(p2) v(flag) i(vsupply)
.tran 1p {tstop} 0 500p

.control
run
write tran.raw v(src) v(p2)

* A failed measure keeps the old value, so each one starts from a value that
* no measure can return, and a state that keeps it prints no figure.
let unset    = 1e9
let errors   = 0
let failures = 0
let state    = 0
while state < 9
  let t_flag = preamble + state * period + sample
  let t_from = preamble + state * period + idle_lo
  let t_to   = preamble + state * period + idle_hi
  let flag_v   = unset
  let supply_a = unset
  meas tran flag_v   find v(flag)     at=$&t_flag                > /dev/null
  meas tran supply_a avg  i(vsupply) from=$&t_from to=$&t_to    > /dev/null

  if flag_v eq unset
    echo "state $&state: no flag sample"
    let failures = failures + 1
  else
    if state < 8
      let expected = 1
    else
      let expected = 0
    end
    let flag_read = flag_v gt level / 2
    if flag_read ne expected
      let errors = errors + 1
    end
  end

  if supply_a eq unset
    echo "state $&state: no supply current"
  else
    let idle = -1000 * supply_a
    echo "idle_ma = $&idle"
  end
  let state = state + 1
end

if failures eq 0
  echo "flag_errors = $&errors"
end
.endc

.end
