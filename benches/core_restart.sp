core_restart: core, array and start-up released from power-down twice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply feed 10
lsupply feed vdd 1n

xcore vdd 0 va vb dump pg pg vcasc stack x vcasa core
xarray vdd 0 pg vcasc vb dump low low low low low low low low high high high high high high high high high low mirror_array
xstart vdd 0 va stack pg x vcasc vcasa pd pdb startup
* comparator inputs as load
cva va 0 100f
cvb vb 0 100f

* logic on a rail of its own, so that vsupply carries the analog blocks alone
vlogic logic 0 {vdd}
xtie 0 0 logic logic high low sky130_fd_sc_hd__conb_1

* power-down from the start, released at 20 us, again from 200 to 220 us
* The DC value holds the power-down off for the reference op, while the transient's own
* operating point takes the PWL's value at time zero, which is the power-down state.
vdown down 0 dc 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 200u 0 200.01u {vdd} 220u {vdd} 220.01u 0)
xinvb down 0 0 logic logic pdb sky130_fd_sc_hd__inv_1
xinvd pdb 0 0 logic logic pd sky130_fd_sc_hd__inv_1

* Gear integration, because the trapezoidal rule leaves a point-to-point ringing of about 1 %
* on the supply inductor's current, which the 1 % band would read as a late restart
.options method=gear

.nodeset v(stack)=1.1 v(va)=0.9 v(xcore.s1)=0.5 v(pg)={vdd-1.1} v(x)={vdd-0.5} v(xstart.sense)=0

.control
set num_threads=1
save i(vsupply)

* reference from the operating point with the power-down released
op
let reference = -i(vsupply) * 1e6
echo "reference_ua = $&reference"
set reference_value = $&reference

* release twice from the power-down state
* Each run lasts 180 us, because the core rings for about 100 us after a start at ff and 100 C.
tran 50n 400u
let supply_ua = -i(vsupply) * 1e6
let deviation = abs(supply_ua - $reference_value) / $reference_value

* current held in power-down
meas tran off_avg avg supply_ua from=15u to=20u
echo "off_current_ua = $&off_avg"

* last entry into the 1 % band before the second power-down
meas tran settled when deviation=0.01 cross=last from=20.01u to=200u
let restart = (settled - 20u) * 1e6
echo "restart_us = $&restart"

* error of each run's late mean
meas tran first_avg avg supply_ua from=180u to=200u
meas tran second_avg avg supply_ua from=380u to=400u
let first_error = 100 * abs(first_avg - $reference_value) / $reference_value
let second_error = 100 * abs(second_avg - $reference_value) / $reference_value
echo "current_error_pct = $&first_error"
echo "second_error_pct = $&second_error"
.endc
.end
