Yamuna-Delay model timing, bias start and a 22 GHz pulse in states 0 and 7
* ============================================================================
* model_pulse.sp    Start-up, FLAG edges and pulse arrival
* ============================================================================

.include @header@
.include @netlist@
.include @blocks@

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* After this fast ramp VB settles within 0.5 us at tt and 2.1 us at
* ss_cold. The script fails the run unless it has settled 1 us before the
* first pulse, so that pulse sees the final gain.
.param ramp    = 100n
.param edge    = 80p
.param first   = 5u
.param sel_off = 5.5u
.param sel_on  = 5.6u
.param second  = 5.7u
.param tstop   = {second + 2n}
.param freq    = 22g
.param cycles  = 10
.param amp     = 20m
.param tburst  = {cycles / freq}
.param grid    = 2p
.param span    = 800p

.csparam ramp    = {ramp}
.csparam edge    = {edge}
.csparam first   = {first}
.csparam sel_off = {sel_off}
.csparam sel_on  = {sel_on}
.csparam second  = {second}
.csparam level   = {vdd}

* ----------------------------------------------------------------------------
* Supply from zero and pin model
* ----------------------------------------------------------------------------

vsupply supply 0   pwl(0 0 {ramp} {vdd})
rpin    supply pin 0.1
lpin    pin    vdd 1n

* ----------------------------------------------------------------------------
* RF ports
* ----------------------------------------------------------------------------

* Same Hann burst as the whole-circuit transient. The grid source adds a
* breakpoint every 2 ps around each burst only, because step control alone
* lets a 20 mV signal through at steps far too coarse for 22 GHz.
.subckt burst plus minus start=0
bwave plus minus v = (time > start && time < start + tburst)
+ ? amp * sin(2 * pi * freq * (time - start)) * 0.5 * (1 - cos(2 * pi * (time - start) / tburst))
+ : 0
vgrid grid 0 pulse(0 1 {start - 40p} {grid} {grid} {grid} {4 * grid} {floor(span / (4 * grid))})
rgrid grid 0 1k
.ends

xfirst  src b1 burst start={first}
xsecond b1  0  burst start={second}

rsource src    p1    50
cin     p1     rf_in 10p
cout    rf_out p2    10p
rload   p2     0     50

* ----------------------------------------------------------------------------
* Select lines, driven through the driving cells' 1 kohm
* ----------------------------------------------------------------------------

vsel0 drv0 0 pwl(0 0 {ramp} {vdd} {sel_off} {vdd} {sel_off + edge} 0)
vsel7 drv7 0 pwl(0 0 {sel_on} 0 {sel_on + edge} {vdd})
rdrv0 drv0 sel0 1k
rdrv1 sel1 0    1k
rdrv2 sel2 0    1k
rdrv3 sel3 0    1k
rdrv4 sel4 0    1k
rdrv5 sel5 0    1k
rdrv6 sel6 0    1k
rdrv7 drv7 sel7 1k
cflag flag 0    5f

x1 rf_in rf_out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 flag vdd 0 yamuna_ttd

* ----------------------------------------------------------------------------
* Run and FLAG edges
* ----------------------------------------------------------------------------

.save v(src) v(p2) v(flag) v(x1.vb)
.tran 1p {tstop} 0 20n

.control
set num_threads=1
run
write pulse.raw v(src) v(p2)

* A failed measure keeps the old value, so each starts from one that no
* measure returns and the script treats it as missing.
let unset      = 1e9
let half       = level / 2
let flag_start = unset
let flag_fall  = unset
let flag_rise  = unset
let flag_first = unset
let flag_gap   = unset
let flag_last  = unset
let vb_final   = unset
meas tran flag_start when v(flag)=$&half rise=last from=0 to=$&first         > /dev/null
meas tran flag_fall  when v(flag)=$&half fall=1 from=$&sel_off to=$&sel_on   > /dev/null
meas tran flag_rise  when v(flag)=$&half rise=1 from=$&sel_on to=$&second    > /dev/null
meas tran flag_first find v(flag) at=$&first                                 > /dev/null
meas tran flag_gap   find v(flag) at=$&sel_on                                > /dev/null
meas tran flag_last  find v(flag) at=$&second                                > /dev/null
meas tran vb_final   find v(x1.vb) at=$&first                                > /dev/null

* VB settled once it stays within 10 mV of its value at the first pulse
let vb_error  = abs(v(x1.vb) - vb_final)
let vb_late   = (vb_error gt 0.01) * (time lt first) * time
let vb_settle = vecmax(vb_late)

echo "mark ramp $&ramp"
echo "mark edge $&edge"
echo "mark first $&first"
echo "mark sel_off $&sel_off"
echo "mark sel_on $&sel_on"
echo "timing flag_start $&flag_start"
echo "timing flag_fall $&flag_fall"
echo "timing flag_rise $&flag_rise"
echo "timing vb_settle $&vb_settle"
echo "level flag_first $&flag_first"
echo "level flag_gap $&flag_gap"
echo "level flag_last $&flag_last"
echo "level vb_final $&vb_final"
.endc

.end
