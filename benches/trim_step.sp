comparator offset trim step and range
* Each trim code moves the input at which the preamplifier outputs cross, read from a DC sweep
* of V(INA) - V(INB) with the latch held in reset. A higher code acts as a lower V(INA), so the
* crossing rises with the code.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vcm=1.05
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0

* supply
VS supply 0 {vdd}
RS supply feed 10
LS feed vdd 1n

* inputs
VCM common 0 {vcm}
VD sa common 0
RA sa ina 150k
RB common inb 80k
CA ina 0 200f
CB inb 0 200f

* latch held in reset, straight inputs
VC clock_source 0 {vdd}
XCI clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
VLOW low_source 0 0
XSW low_source 0 0 vdd vdd swap sky130_fd_sc_hd__buf_1
XSH low_source 0 0 vdd vdd short sky130_fd_sc_hd__buf_1

* trim code
VT0 level0 0 {vdd * bit0}
VT1 level1 0 {vdd * bit1}
VT2 level2 0 {vdd * bit2}
VT3 level3 0 {vdd * bit3}
VT4 level4 0 {vdd * bit4}
VT5 level5 0 {vdd * bit5}
XB0 level0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1
XB1 level1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
XB2 level2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
XB3 level3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
XB4 level4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
XB5 level5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1

* comparator and trim
XC vdd 0 ina inb clk swap short trimp trimn bias out 0 comparator
XT vdd 0 t0 t1 t2 t3 t4 t5 trimp trimn bias offset_trim

.control
set num_threads=1

* Sweep each code and find the crossing
* The sweep spans +-25 mV, so a range end beyond it leaves its measure failed and voids the run.
* Each sweep makes a new plot, so every crossing is kept in a variable.
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
alterparam bit4=0
alterparam bit5=0
reset
dc VD -25m 25m 0.5m
let split = v(xc.ampa) - v(xc.ampb)
meas dc crossing0 when split=0
set crossing0 = $&crossing0

alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
alterparam bit5=0
reset
dc VD -25m 25m 0.5m
let split = v(xc.ampa) - v(xc.ampb)
meas dc crossing31 when split=0
set crossing31 = $&crossing31

alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
alterparam bit4=0
alterparam bit5=1
reset
dc VD -25m 25m 0.5m
let split = v(xc.ampa) - v(xc.ampb)
meas dc crossing32 when split=0
set crossing32 = $&crossing32

alterparam bit0=1
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
alterparam bit4=0
alterparam bit5=1
reset
dc VD -25m 25m 0.5m
let split = v(xc.ampa) - v(xc.ampb)
meas dc crossing33 when split=0
set crossing33 = $&crossing33

alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
alterparam bit5=1
reset
dc VD -25m 25m 0.5m
let split = v(xc.ampa) - v(xc.ampb)
meas dc crossing63 when split=0
set crossing63 = $&crossing63

* Report in millivolts
let low_mv = 1e3 * $crossing0
let high_mv = 1e3 * $crossing63
let zero_mv = 1e3 * $crossing32
let step_mv = 1e3 * ($crossing63 - $crossing0) / 63
let centre_step_mv = 1e3 * ($crossing33 - $crossing31) / 2
echo "trim_low_mv = $&low_mv"
echo "trim_high_mv = $&high_mv"
echo "trim_zero_mv = $&zero_mv"
echo "trim_step_mv = $&step_mv"
echo "trim_centre_step_mv = $&centre_step_mv"
.endc
.end
