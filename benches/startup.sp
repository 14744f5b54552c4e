startup: first valid code after a 1 us supply ramp with enable high

.include ../spice/canary_therm.sp

* supply through its source impedance
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply feed 10
lsupply feed vdd 1n

* clock and enable through kit inverters
* clk rises at 1.5 us and every microsecond after, enable follows the supply from the start
vclock clock_source 0 pulse({vdd} 0 0.5u 5n 5n 495n 1u)
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
venable enable_source 0 0
xenable enable_source 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

* default offset 320, the typical raw code at 27 C, from tie cells
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1

xdut vdd 0 clk en low low low low low low high low high
+ code0 code1 code2 code3 code4 code5 code6
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 valid canary_therm

* result readers on the bench side
bcode code_value 0 v = (v(code0)>{vdd/2}) + 2*(v(code1)>{vdd/2}) + 4*(v(code2)>{vdd/2})
+ + 8*(v(code3)>{vdd/2}) + 16*(v(code4)>{vdd/2}) + 32*(v(code5)>{vdd/2}) + 64*(v(code6)>{vdd/2})
braw raw_value 0 v = (v(raw0)>{vdd/2}) + 2*(v(raw1)>{vdd/2}) + 4*(v(raw2)>{vdd/2})
+ + 8*(v(raw3)>{vdd/2}) + 16*(v(raw4)>{vdd/2}) + 32*(v(raw5)>{vdd/2})
+ + 64*(v(raw6)>{vdd/2}) + 128*(v(raw7)>{vdd/2}) + 256*(v(raw8)>{vdd/2})

.control
set num_threads=1
save code_value raw_value valid supply
tran 20n 112u
* time the ramp at the source, because at ss_cold the die settles 0.4 mV under 1.62 V,
* the current's drop across the feed, and reaches 1.62 V only on a later glitch
meas tran supply_at when v(supply)=1.6199 rise=1
meas tran valid_at when v(valid)=0.8 rise=1
let first_code_us = (valid_at - supply_at) * 1e6
echo "first_code_us = $&first_code_us"
.endc
.end
