power: supply current with en low and clk running, from power-up

.include ../spice/canary_therm.sp

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply feed 10
lsupply feed vdd 1n

* clock and enable through kit cells
* The drivers have a supply of their own, so the supply current is the IP's alone
vdrivers drivers 0 {vdd}
vclock clock_source 0 pulse({vdd} 0 0.5u 5n 5n 495n 1u)
xclock clock_source 0 0 drivers drivers clk sky130_fd_sc_hd__inv_2
venable enable_source 0 {vdd}
xenable enable_source 0 0 drivers drivers en sky130_fd_sc_hd__inv_2

* default offset 320, the typical raw code at 27 C, from tie cells
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1

xdut vdd 0 clk en low low low low low low high low high
+ code0 code1 code2 code3 code4 code5 code6
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 valid canary_therm

.control
set num_threads=1
save xdut.pd i(vsupply)
tran 20n 60u 0 1u

* the logic holds the power-down from the first clock edge
meas tran power_down find v(xdut.pd) at=2u
echo "power_down_at_2us = $&power_down"

* current late in the run, after the blocks have left their running state
meas tran off_current avg i(vsupply) from=40u to=60u
let off_ua = -off_current * 1e6
echo "off_current_ua = $&off_ua"
.endc
.end
