Yamuna-Delay whole-circuit transient, test mode in d_cosim
* ============================================================================
* tran.sp    Test-mode sequence with a 22 GHz burst per state
* ============================================================================

.include ../spice/yamuna_ttd.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* TCK runs at its 10 MHz limit. FLAG must settle within 50 ns of a tap
* change, so it has twice that before the edge that latches it.
.param period   = 100n
.param edge     = 100p
.param first    = 20n
.param test_on  = 70n
.param start    = {first + period}
.param test_off = {start + 19.5 * period}
.param tstop    = {test_off + 30n}
.param delay    = 70n
.param idle_lo  = 40n
.param idle_hi  = 65n
.param settled  = 50n
.param latch    = 99n
.param freq     = 22g
.param cycles   = 10
.param amp      = 20m
.param tburst   = {cycles / freq}
.param grid     = 2p
.param span     = 800p

.csparam start    = {start}
.csparam period   = {period}
.csparam test_off = {test_off}
.csparam level    = {vdd}
.csparam idle_lo  = {idle_lo}
.csparam idle_hi  = {idle_hi}
.csparam settled  = {settled}
.csparam latch    = {latch}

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

xburst0 src b1  burst start={start + 0 * period + delay}
xburst1 b1  b2  burst start={start + 1 * period + delay}
xburst2 b2  b3  burst start={start + 2 * period + delay}
xburst3 b3  b4  burst start={start + 3 * period + delay}
xburst4 b4  b5  burst start={start + 4 * period + delay}
xburst5 b5  b6  burst start={start + 5 * period + delay}
xburst6 b6  b7  burst start={start + 6 * period + delay}
xburst7 b7  0   burst start={start + 7 * period + delay}

rsource src    p1     50
cin     p1     rf_in  10p
cout    rf_out p2     10p
rload   p2     0      50

* ----------------------------------------------------------------------------
* Tester pins
* ----------------------------------------------------------------------------

* TCK already runs while TEST is low, as a tester clock would
vtck   tck_src  0 pulse(0 {vdd} {first} {edge} {edge} {period / 2 - edge} {period})
vtest  test_src 0 pwl(0 0 {test_on} 0 {test_on + edge} {vdd} {test_off} {vdd} {test_off + edge} 0)
rtck   tck_src  tck  50
rtest  test_src test 50

* No pin capacitance on TCK and TEST. An RC edge at the adc bridge made
* every time point at ss_cold cost about 1.5 times as much.

* Code 5 with EN asserted, which the sequencer must override while it runs
vdly0  dly0 0 {vdd}
vdly1  dly1 0 0
vdly2  dly2 0 {vdd}
ven    en   0 {vdd}

* ----------------------------------------------------------------------------
* Logic in d_cosim
* ----------------------------------------------------------------------------

ainputs [dly2 dly1 dly0 en test tck flag] [d_dly2 d_dly1 d_dly0 d_en d_test d_tck d_flag] pin_in
actrl   [d_dly2 d_dly1 d_dly0 d_en d_test d_tck d_flag]
+       [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_tdo] ttd_ctrl
aoutputs [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_tdo]
+        [drv7 drv6 drv5 drv4 drv3 drv2 drv1 drv0 drv_tdo] pin_out

* output resistance of the driving cells
rdrv0   drv0    sel0 1k
rdrv1   drv1    sel1 1k
rdrv2   drv2    sel2 1k
rdrv3   drv3    sel3 1k
rdrv4   drv4    sel4 1k
rdrv5   drv5    sel5 1k
rdrv6   drv6    sel6 1k
rdrv7   drv7    sel7 1k
rdrvtdo drv_tdo tdo  1k

* TDO pad and tester input
ctdo tdo 0 1p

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

.save v(src) v(p2) v(flag) v(tdo) i(vsupply)
+     v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)

* Steps of up to 2 ns keep the TDO shift and the hold cheap, while the
* grid sources set the steps within each burst.
.tran 1p {tstop} 0 2n

.control
run
write tran.raw v(src) v(p2)

* A failed measure keeps the old value, so each one starts from a value that
* no measure can return, and a sample that keeps it prints no figure.
let unset    = 1e9
let failures = 0
let end_time = time[length(time) - 1]

* Taps and idle current
let state = 0
while state < 9
  let t_settled = start + state * period + settled
  let t_latch   = start + state * period + latch
  let t_from    = start + state * period + idle_lo
  let t_to      = start + state * period + idle_hi
  let flag_early = unset
  let flag_late  = unset
  let supply_a   = unset
  meas tran flag_early find v(flag)     at=$&t_settled          > /dev/null
  meas tran flag_late  find v(flag)     at=$&t_latch            > /dev/null
  meas tran supply_a   avg  i(vsupply) from=$&t_from to=$&t_to   > /dev/null

  if flag_early eq unset or flag_late eq unset
    echo "state $&state: no FLAG sample"
  else
    echo "state $&state: FLAG $&flag_early V after 50 ns, $&flag_late V at the latch"
  end

  if supply_a eq unset or t_to gt end_time
    echo "state $&state: no supply current"
  else
    let idle = -1000 * supply_a
    echo "idle_ma = $&idle"
  end
  let state = state + 1
end

* All-off from the last state until TEST falls
let t_from = start + 8 * period + 2n
let t_to   = test_off - 2n
let worst  = 0
let index  = 0
while index < 8
  let sel_v = unset
  meas tran sel_v max v(sel$&index) from=$&t_from to=$&t_to > /dev/null
  if sel_v eq unset
    echo "no SEL$&index sample in all-off"
    let failures = failures + 1
  else
    if sel_v gt worst
      let worst = sel_v
    end
  end
  let index = index + 1
end
if worst gt level / 2
  echo "SEL rises to $&worst V between all-off and the fall of TEST"
  let failures = failures + 1
end

* TDO word, sampled mid-bit
let errors = 0
let bit    = 0
set word   = ""
set missing = "x"
while bit < 9
  let t_bit = start + (9.5 + bit) * period
  let tdo_v = unset
  meas tran tdo_v find v(tdo) at=$&t_bit > /dev/null
  if tdo_v eq unset
    echo "TDO bit $&bit: no sample"
    let failures = failures + 1
    set word = "$word$missing"
  else
    let value = tdo_v gt level / 2
    let off   = abs(tdo_v - level * value) gt level / 4
    if off
      echo "TDO bit $&bit: $&tdo_v V lies between the logic levels"
      let failures = failures + 1
    end
    set word = "$word$&value"
    if value ne (bit lt 8)
      let errors = errors + 1
    end
  end
  let bit = bit + 1
end
echo "TDO word read: $word (state 0 first, 111111110 is healthy)"

if failures eq 0
  echo "flag_errors = $&errors"
else
  echo "no flag_errors figure, $&failures check(s) could not run or failed"
end
.endc

.end
