power_on: supply up with enable already high, then enable dropped and raised, run by scripts/power_on.py

.include ../spice/canary_therm.sp

* supply through its source impedance, up from the start
vsupply supply 0 {vdd}
rsupply supply feed 10
lsupply feed vdd 1n

* clock and enable through kit inverters
* enable is high from the start, so the logic never sees a falling edge until it drops
* from 109 to 111 us, after the 105.3 us in which a reset logic gives its first code
vclock clock_source 0 pulse({vdd} 0 0.5u 5n 5n 495n 1u)
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
venable enable_source 0 pwl(0 0 109u 0 109.005u {vdd} 111u {vdd} 111.005u 0)
xenable enable_source 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

* default offset 320, the typical raw code at 27 C, from tie cells
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1

xdut vdd 0 clk en low low low low low low high low high
+ code0 code1 code2 code3 code4 code5 code6
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 valid canary_therm

.control
set num_threads=1
save valid en raw0 code0 xdut.short xdut.pd
tran 20n 220u

* levels before enable first drops
* registers that en has never reset stay unknown in Icarus, and d_cosim hands them over as low
meas tran valid_before find v(valid) at=108u
meas tran short_before find v(xdut.short) at=108u
meas tran pd_before find v(xdut.pd) at=108u
meas tran raw0_before find v(raw0) at=108u
meas tran code0_before find v(code0) at=108u
echo "before enable drops: valid $&valid_before V, short $&short_before V, pd $&pd_before V, raw0 $&raw0_before V, code0 $&code0_before V"

* first code after enable rises again
meas tran enable_at when v(en)=0.8 rise=1 td=110u
meas tran valid_at when v(valid)=1.2 rise=1 td=110u
let first_code_after_enable_us = (valid_at - enable_at) * 1e6
echo "first_code_after_enable_us = $&first_code_after_enable_us"
.endc
.end
