core_zero: core and start-up alone, started with no current at full supply

* supply through its source impedance, at full value from the start
vsupply supply 0 {vdd}
rsupply supply feed 10
lsupply feed vdd 1n

xcore vdd 0 va vb dump pg pg vcasc stack x vcasa core
xarray vdd 0 pg vcasc vb dump low low low low low low low low high high high high high high high high high low mirror_array
xstart vdd 0 va stack pg x vcasc vcasa 0 vdd startup
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
* comparator inputs as load
cva va 0 100f
cvb vb 0 100f
.ic v(stack)=0 v(va)=0 v(vb)=0 v(xcore.s1)=0 v(xstart.sense)=0 v(pg)={vdd} v(x)={vdd} v(vcasc)={vdd} v(vdd)={vdd} v(feed)={vdd}
.nodeset v(stack)=1.1 v(va)=0.9 v(xcore.s1)=0.5 v(pg)={vdd-1.1} v(x)={vdd-0.5} v(xstart.sense)=0

.control
set num_threads=1
save i(vsupply) v(va) v(vb) v(stack)

* operating point at full supply as the reference
* the nodeset starts the solver in the conducting state, never in the zero-current one
op
let reference = -i(vsupply) * 1e6
echo "reference_ua = $&reference"
set reference_value = $&reference

* start every node of the core at zero, the mirror line at the supply, and compare after 200 us
tran 20n 200u uic
meas tran final avg i(vsupply) from=180u to=200u
let final_ua = -final * 1e6
let error = 100 * abs(final_ua - $reference_value) / $reference_value
echo "final_ua = $&final_ua"
echo "current_error_pct = $&error"
.endc
.end
