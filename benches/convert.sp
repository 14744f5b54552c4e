convert: trim and two conversions from the operating point, run by benches/convert.py

* The bench runs the logic built with two settle cycles and the power-down held off, so valid
* rises at 29.5 us at every corner; the restart bench converts after the product's own restart

.include ../spice/canary_therm.sp

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply feed 10
lsupply feed vdd 1n

* clock and enable through kit inverters
* clk rises at 1.5 us and every microsecond after, enable at 2.2 us
vclock clock_source 0 pulse({vdd} 0 0.5u 5n 5n 495n 1u)
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
venable enable_source 0 pwl(0 {vdd} 2.2u {vdd} 2.205u 0)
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
save code_value raw_value valid i(vsupply)
tran 20n 48.5u

* find the first code and the next one
meas tran valid_at when v(valid)=0.8 rise=1
let first_at = valid_at + 0.5u
let second_at = valid_at + 18.5u
meas tran first_code find code_value at=first_at
meas tran second_code find code_value at=second_at
meas tran first_raw find raw_value at=first_at
meas tran second_raw find raw_value at=second_at
let agree = abs(second_code - first_code) <= 1
let code_error_lsb = abs(first_code - 50.13)
echo "first_code = $&first_code"
echo "second_code = $&second_code"
echo "first_raw = $&first_raw"
echo "second_raw = $&second_raw"
echo "valid = $&agree"
echo "code_error_lsb = $&code_error_lsb"
echo "valid_at = $&valid_at"

* mean supply current over the second conversion
meas tran supply_current avg i(vsupply) from=$&first_at to=$&second_at
let idd_ua = -supply_current * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
