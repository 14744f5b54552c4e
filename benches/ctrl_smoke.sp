ctrl_smoke: search logic against a comparator stand-in

.include ../spice/canary_therm_ctrl.sp

* Supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply feed 10
lsupply feed vdd 1n

* Clock and enable through kit inverters
* The clock source is inverted once, so clk rises at 1.5 us and every
* microsecond after. Enable rises at 3.2 us, between two clock edges.
vclock clock_source 0 pulse({vdd} 0 0.5u 5n 5n 495n 1u)
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
xlatch_clock clk 0 0 vdd vdd latch_clock sky130_fd_sc_hd__inv_1
venable enable_source 0 pwl(0 {vdd} 3.2u {vdd} 3.205u 0)
xenable enable_source 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* Offset 101 from tie cells
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1

* Logic under test
xctrl vdd 0 clk en comp
+ high low high low low high high low
+ a0 a1 a2 a3 a4 a5 a6 a7
+ a0b a1b a2b a3b a4b a5b a6b a7b
+ t0 t1 t2 t3 t4 t5
+ swap short
+ code0 code1 code2 code3 code4 code5 code6
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7
+ valid canary_therm_ctrl

* Comparator stand-in
* The crossing is placed at array code 150.7 with half an LSB of offset,
* and the output is high above it, as VA - VB rises with the array code.
* so the straight search ends at 150, the swapped one at 151, and raw is
* their rounded mean, 151. With the inputs shorted the trim settles at 37.
* A kit flip-flop on the inverted clock holds each decision from the middle
* of the cycle, as the comparator's output latch does.
barray array_code 0 v = (v(a0)>{vdd/2}) + 2*(v(a1)>{vdd/2}) + 4*(v(a2)>{vdd/2})
+ + 8*(v(a3)>{vdd/2}) + 16*(v(a4)>{vdd/2}) + 32*(v(a5)>{vdd/2})
+ + 64*(v(a6)>{vdd/2}) + 128*(v(a7)>{vdd/2})
btrim trim_code 0 v = (v(t0)>{vdd/2}) + 2*(v(t1)>{vdd/2}) + 4*(v(t2)>{vdd/2})
+ + 8*(v(t3)>{vdd/2}) + 16*(v(t4)>{vdd/2}) + 32*(v(t5)>{vdd/2})
bdecision decision 0 v = {vdd} * (v(short) > {vdd/2} ? (v(trim_code) < 37.5)
+ : (v(swap) > {vdd/2} ? (150.7 - v(array_code) > -0.5) : (v(array_code) - 150.7 > -0.5)))
xdecision latch_clock decision 0 0 vdd vdd comp sky130_fd_sc_hd__dfxtp_1

* Complements and results read back
bcomplement complement_code 0 v = (v(a0b)>{vdd/2}) + 2*(v(a1b)>{vdd/2}) + 4*(v(a2b)>{vdd/2})
+ + 8*(v(a3b)>{vdd/2}) + 16*(v(a4b)>{vdd/2}) + 32*(v(a5b)>{vdd/2})
+ + 64*(v(a6b)>{vdd/2}) + 128*(v(a7b)>{vdd/2})
braw raw_value 0 v = (v(raw0)>{vdd/2}) + 2*(v(raw1)>{vdd/2}) + 4*(v(raw2)>{vdd/2})
+ + 8*(v(raw3)>{vdd/2}) + 16*(v(raw4)>{vdd/2}) + 32*(v(raw5)>{vdd/2})
+ + 64*(v(raw6)>{vdd/2}) + 128*(v(raw7)>{vdd/2})
bcode code_value 0 v = (v(code0)>{vdd/2}) + 2*(v(code1)>{vdd/2}) + 4*(v(code2)>{vdd/2})
+ + 8*(v(code3)>{vdd/2}) + 16*(v(code4)>{vdd/2}) + 32*(v(code5)>{vdd/2})
+ + 64*(v(code6)>{vdd/2})
bvalid valid_value 0 v = v(valid) > {vdd/2}

.control
set num_threads=1
save array_code trim_code complement_code raw_value code_value valid_value
tran 5n 70u

* Report the state after the first conversion
let last = length(time) - 1
let raw = raw_value[last]
let code = code_value[last]
let trim = trim_code[last]
let valid = valid_value[last]
let raw_error = abs(raw - 151)
let complement_error = abs(array_code[last] + complement_code[last] - 255)
echo "raw = $&raw"
echo "code = $&code"
echo "trim = $&trim"
echo "valid = $&valid"
echo "raw_error = $&raw_error"
echo "complement_error = $&complement_error"
.endc
.end
