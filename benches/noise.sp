comparator input-referred noise
* input_mv_rms is an estimate from .noise on the preamplifier with the latch held in reset,
* because ngspice has no periodic noise analysis; it is the output noise from 1 kHz to 1 GHz
* divided by the low-frequency gain. Keep the default sparse solver: KLU breaks .noise.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vcm=1.05

* supply
VS vsrc 0 {vdd}
RS vsrc vl 10
LS vl vdd 1n

* inputs
* noiseless resistors stand in for the core's diode nodes (150 kohm for the VA stack,
* 80 kohm for the VB diode), so the figure is the comparator's own
VA sa 0 DC {vcm} AC 1
VB sb 0 DC {vcm}
RA sa ina 150k noisy=0
RB sb inb 80k noisy=0
CA ina 0 200f
CB inb 0 200f

* latch held in reset
VC ck0 0 {vdd}
XCI ck0 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

* straight inputs, trim code 32
VSW sw0 0 0
XBSW sw0 0 0 vdd vdd swap sky130_fd_sc_hd__buf_1
XBSH sw0 0 0 vdd vdd short sky130_fd_sc_hd__buf_1
VHI hi 0 {vdd}
XB0 sw0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_1
XB5 hi 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_1

* comparator, trim and the logic buffer on OUT
XC vdd 0 ina inb clk swap short trimp trimn bias out 0 comparator
XT vdd 0 b0 b0 b0 b0 b0 b5 trimp trimn bias offset_trim
XL out 0 0 vdd vdd outb sky130_fd_sc_hd__buf_1

.control
set num_threads=1
noise v(xc.ampa,xc.ampb) va dec 20 1k 1g
setplot noise1
let gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
setplot noise2
let rms_mv = 1e3*onoise_total/noise1.gain
echo "preamp_gain = $&noise1.gain"
echo "input_mv_rms = $&rms_mv"
echo "input_mv_rms is estimated from .noise, as the output noise from 1 kHz to 1 GHz over the low-frequency gain"
.endc
.end
