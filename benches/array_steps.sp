array_steps: the mirror array alone, current steered into VB bit by bit

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply feed 10
lsupply feed vdd 1n

* bias as the core sets it: 1.2 uA into a 24-unit pfet diode on PG and a 1.5/1 diode on VCASC
ipg pg 0 1.2u
xpg pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=20.16 l=20 nf=24 ad=5.85 as=5.85 pd=54.24 ps=54.24
ivc vcasc 0 1.2u
xvc vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* VB and DUMP diodes as in the core, VB's current read by vmeas
vmeas vb vbd 0
xmb vbd vbd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=10 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
xmd dump dump 0 0 sky130_fd_pr__nfet_01v8 w=16 l=10 nf=32 ad=4.64 as=4.64 pd=50.56 ps=50.56

* steering inputs through 1 kohm, code 0 to start
va0 s0 0 0
va1 s1 0 0
va2 s2 0 0
va3 s3 0 0
va4 s4 0 0
va5 s5 0 0
va6 s6 0 0
va7 s7 0 0
va8 s8 0 0
vb0 t0 0 {vdd}
vb1 t1 0 {vdd}
vb2 t2 0 {vdd}
vb3 t3 0 {vdd}
vb4 t4 0 {vdd}
vb5 t5 0 {vdd}
vb6 t6 0 {vdd}
vb7 t7 0 {vdd}
vb8 t8 0 {vdd}
r0 s0 a0 1k
r1 s1 a1 1k
r2 s2 a2 1k
r3 s3 a3 1k
r4 s4 a4 1k
r5 s5 a5 1k
r6 s6 a6 1k
r7 s7 a7 1k
r8 s8 a8 1k
r9 t0 a0b 1k
r10 t1 a1b 1k
r11 t2 a2b 1k
r12 t3 a3b 1k
r13 t4 a4b 1k
r14 t5 a5b 1k
r15 t6 a6b 1k
r16 t7 a7b 1k
r17 t8 a8b 1k

xarray vdd 0 pg vcasc vb dump a0 a1 a2 a3 a4 a5 a6 a7 a8 a0b a1b a2b a3b a4b a5b a6b a7b a8b mirror_array

.control
set num_threads=1
* every op makes a new plot, so results are carried in variables
op
let vd = v(t0)
let fixed = i(vmeas)
set vd = $&vd
set fixed = $&fixed

* each bit alone
alter va0 dc = $vd
alter vb0 dc = 0
op
let bit0 = i(vmeas) - $fixed
set bit0 = $&bit0
alter va0 dc = 0
alter vb0 dc = $vd
alter va1 dc = $vd
alter vb1 dc = 0
op
let bit1 = i(vmeas) - $fixed
set bit1 = $&bit1
alter va1 dc = 0
alter vb1 dc = $vd
alter va2 dc = $vd
alter vb2 dc = 0
op
let bit2 = i(vmeas) - $fixed
set bit2 = $&bit2
alter va2 dc = 0
alter vb2 dc = $vd
alter va3 dc = $vd
alter vb3 dc = 0
op
let bit3 = i(vmeas) - $fixed
set bit3 = $&bit3
alter va3 dc = 0
alter vb3 dc = $vd
alter va4 dc = $vd
alter vb4 dc = 0
op
let bit4 = i(vmeas) - $fixed
set bit4 = $&bit4
alter va4 dc = 0
alter vb4 dc = $vd
alter va5 dc = $vd
alter vb5 dc = 0
op
let bit5 = i(vmeas) - $fixed
set bit5 = $&bit5
alter va5 dc = 0
alter vb5 dc = $vd
alter va6 dc = $vd
alter vb6 dc = 0
op
let bit6 = i(vmeas) - $fixed
set bit6 = $&bit6
alter va6 dc = 0
alter vb6 dc = $vd
alter va7 dc = $vd
alter vb7 dc = 0
op
let bit7 = i(vmeas) - $fixed
set bit7 = $&bit7
alter va7 dc = 0
alter vb7 dc = $vd
alter va8 dc = $vd
alter vb8 dc = 0
op
let bit8 = i(vmeas) - $fixed
set bit8 = $&bit8

* every bit on
alter va0 dc = $vd
alter vb0 dc = 0
alter va1 dc = $vd
alter vb1 dc = 0
alter va2 dc = $vd
alter vb2 dc = 0
alter va3 dc = $vd
alter vb3 dc = 0
alter va4 dc = $vd
alter vb4 dc = 0
alter va5 dc = $vd
alter vb5 dc = 0
alter va6 dc = $vd
alter vb6 dc = 0
alter va7 dc = $vd
alter vb7 dc = 0
op
let total = i(vmeas) - $fixed

* errors against the unit current of the full code, 511 half units
let unit = total / 255.5
let e0 = 100 * ($bit0 / (0.5 * unit) - 1)
let e1 = 100 * ($bit1 / unit - 1)
let e2 = 100 * ($bit2 / (2 * unit) - 1)
let e3 = 100 * ($bit3 / (4 * unit) - 1)
let e4 = 100 * ($bit4 / (8 * unit) - 1)
let e5 = 100 * ($bit5 / (16 * unit) - 1)
let e6 = 100 * ($bit6 / (32 * unit) - 1)
let e7 = 100 * ($bit7 / (64 * unit) - 1)
let e8 = 100 * ($bit8 / (128 * unit) - 1)
compose error values $&e0 $&e1 $&e2 $&e3 $&e4 $&e5 $&e6 $&e7 $&e8
let bit_error_pct = vecmax(abs(error))
let fixed_error_pct = abs(100 * ($fixed / (27 * unit) - 1))
let unit_na = unit * 1e9
let half_na = $bit0 * 1e9
let half_ratio = $bit0 / $bit1
print error
echo "unit_na = $&unit_na"
echo "half_na = $&half_na"
echo "half_ratio = $&half_ratio"
echo "bit_error_pct = $&bit_error_pct"
echo "fixed_error_pct = $&fixed_error_pct"
.endc
.end
