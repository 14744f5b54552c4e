crossings probe: supply, temperature and a kit resistor
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply divided by 1k over 3k
vsupply supply 0 {vdd}
rtop supply middle 1k
rbottom middle 0 3k

* temperature as a voltage
btemperature temperature 0 v = temper
rtemperature temperature 0 1k

* kit poly resistor on 1 V
vpoly poly 0 1
xpoly poly 0 0 sky130_fd_pr__res_high_po w=0.35 l=10

* kit tie cell, found only through the standard cells that the runner includes
xtie 0 0 supply supply high low sky130_fd_sc_hd__conb_1

.control
set num_threads=1
op
let middle_v = v(middle)
let temp_c = v(temperature)
let poly_ua = -i(vpoly) * 1e6
let high_v = v(high)
echo "middle_v = $&middle_v"
echo "temp_c = $&temp_c"
echo "poly_ua = $&poly_ua"
echo "high_v = $&high_v"
.endc
.end
