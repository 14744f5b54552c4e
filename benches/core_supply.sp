core_supply: the core alone, VA against the supply at its operating point

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply feed 10
lsupply feed vdd 1n

xcore vdd 0 va vb dump pg pg vcasc stack x core
* comparator inputs as load
cva va 0 100f
cvb vb 0 100f
.nodeset v(stack)=1.1 v(va)=0.9 v(xcore.s1)=0.5 v(pg)={vdd-1.1} v(x)={vdd-0.5}

.control
set num_threads=1
* the nodeset starts the solver in the conducting state, never in the zero-current one
op
let current = -i(vsupply) * 1e6
let va_mid = v(va)
set vd = $&v(supply)
echo "core_current_ua = $&current"
echo "va_v = $&va_mid"
let high = $vd + 0.05
let low = $vd - 0.05
set high = $&high
set low = $&low
alter vsupply dc = $high
op
let va_high = v(va)
set va_high = $&va_high
alter vsupply dc = $low
op
let sensitivity = abs($va_high - v(va)) / 0.1 * 1000
echo "va_supply_mv_per_v = $&sensitivity"
.endc
.end
