restart: en toggled twice, once in the middle of a conversion, run by benches/restart.py

* The logic's settle count puts valid 105.3 us after en rises. en falls at 98.2 us, in the
* middle of the first conversion, and rises again after 1 ms of power-down; it falls once more
* just after the first code of that start, as a part that reads once a millisecond would drop it

.include ../spice/canary_therm.sp

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply feed 10
lsupply feed vdd 1n

* clock and enable through kit cells
* clk rises at 1.5 us and every microsecond after. The bench holds it high from 104.7 to 1046.7 us,
* in the power-down, so that ngspice can take long steps there; the current in power-down is read
* after the clock has run again for 7 us
* The drivers have a supply of their own, so the supply current is the IP's alone
vdrivers drivers 0 {vdd}
vclock clock_source 0 pulse({vdd} 0 0.5u 5n 5n 495n 1u)
vrun run 0 pwl(0 {vdd} 104.7u {vdd} 104.705u 0 1046.7u 0 1046.705u {vdd})
xclock clock_source run 0 0 drivers drivers clk sky130_fd_sc_hd__nand2_2
venable enable_source 0 pwl(0 {vdd} 2.2u {vdd} 2.205u 0 98.2u 0 98.205u {vdd}
+ 1098.2u {vdd} 1098.205u 0 1204.2u 0 1204.205u {vdd})
xenable enable_source 0 0 drivers drivers en sky130_fd_sc_hd__inv_2

* default offset 320, the typical raw code at 27 C, from tie cells
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1

xdut vdd 0 clk en low low low low low low high low high
+ code0 code1 code2 code3 code4 code5 code6
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 valid canary_therm

* result reader on the bench side
braw raw_value 0 v = (v(raw0)>{vdd/2}) + 2*(v(raw1)>{vdd/2}) + 4*(v(raw2)>{vdd/2})
+ + 8*(v(raw3)>{vdd/2}) + 16*(v(raw4)>{vdd/2}) + 32*(v(raw5)>{vdd/2})
+ + 64*(v(raw6)>{vdd/2}) + 128*(v(raw7)>{vdd/2}) + 256*(v(raw8)>{vdd/2})

.control
set num_threads=1
save raw_value valid en xdut.pd i(vsupply)
* Let the step grow to 1 us, because the millisecond with en low cost as much as a conversion at
* the 20 ns step of the other benches; the clock's edges still break every half microsecond
tran 20n 1214.2u 0 1u

* check that en dropped in the conversion powered the analog blocks down
meas tran power_down_after_drop find v(xdut.pd) at=100u
echo "power_down_after_drop = $&power_down_after_drop"

* time the start after the millisecond from en at the pin, and read its first code
meas tran restart_enable_at when v(en)=0.9 rise=2
meas tran restart_valid_at when v(valid)=0.9 rise=1
let restart_code_us = (restart_valid_at - restart_enable_at) * 1e6
echo "restart_code_us = $&restart_code_us"
let read_at = restart_valid_at + 0.5u
meas tran restart_raw find raw_value at=read_at
echo "restart_raw = $&restart_raw"

* current in power-down, late in the millisecond, with the clock running
meas tran off_current avg i(vsupply) from=1054u to=1098u
let off_ua = -off_current * 1e6
echo "off_current_ua = $&off_ua"

* charge of one start, from en up to 10 us after it falls, and the rest of one millisecond in
* power-down with the clock running
meas tran on_charge integ i(vsupply) from=1098.2u to=1214.2u
let mean_ua = -(on_charge + off_current * (1000u - 116u)) / 1000u * 1e6
echo "mean_current_ua = $&mean_ua"
.endc
.end
