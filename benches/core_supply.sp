core_supply: the core alone, VA against the supply at its operating point

* supply through its source impedance, 50 mV under the corner's value, then ramped slowly to
* 50 mV over it
vsupply supply 0 pwl(0 {vdd-0.05} 100u {vdd-0.05} 200u {vdd+0.05} 300u {vdd+0.05})
rsupply supply feed 10
lsupply feed vdd 1n

xcore vdd 0 va vb dump pg pg vcasc stack x vcasa core
* comparator inputs as load
cva va 0 100f
cvb vb 0 100f

* start every node near the conducting state; the core has no start-up here, and an operating
* point alone can land in the zero-current state
.ic v(stack)=1.1 v(va)=0.9 v(xcore.s1)=0.5 v(pg)={vdd-1.1} v(x)={vdd-0.5} v(vdd)={vdd-0.05} v(feed)={vdd-0.05}

.control
set num_threads=1
save v(va)
tran 0.1u 300u uic
meas tran va_low avg v(va) from=90u to=100u
meas tran va_high avg v(va) from=290u to=300u
let sensitivity = abs(va_high - va_low) / 0.1 * 1000
echo "va_supply_mv_per_v = $&sensitivity"
.endc
.end
