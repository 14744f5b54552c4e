* canary-therm top

.include $ROOT/spice/canary_therm_ctrl.sp

.subckt canary_therm VDD VSS CLK EN OFF0 OFF1 OFF2 OFF3 OFF4 OFF5 OFF6 OFF7 OFF8
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 RAW0 RAW1 RAW2 RAW3 RAW4 RAW5 RAW6 RAW7 RAW8 VALID

* temperature core, array and start-up
XCORE VDD VSS VA VB DUMP PG PG VCASC STACK X VCASA core
XARRAY VDD VSS PG VCASC VB DUMP A0 A1 A2 A3 A4 A5 A6 A7 A8
+ A0B A1B A2B A3B A4B A5B A6B A7B A8B mirror_array
XSTART VDD VSS VA STACK PG X VCASC VCASA PD PDB startup

* ripple filters on the stack and VA
* The drawn core couples about 75 fF of lines that follow VDD into STACK and 36 fF into VA and
* its lower diode, so STACK carried a fifth of a fast supply step and VA an eighth. The stack's
* weak-inversion diodes rectified it, which lowered the core current, and VA's step missed
* VB's by a few LSB at a decision. These plates hold STACK near VSS, and bring VA's share
* of a supply step down to VB's. MIM sits above the devices, so it takes no area of its own.
XCSTACK STACK VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCVA VA VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* comparator and trim
* the latch decides on the falling clk edge, half a cycle before the logic samples it; power-down
* holds its clock low, which precharges the latch, so a running clk costs nothing there
XCLOCK CLK PD VSS VSS VDD VDD LATCH_CLK sky130_fd_sc_hd__nor2_2
XCOMP VDD VSS VA VB LATCH_CLK SWAP SHORT TRIMP TRIMN BIAS COMP PD comparator
XTRIM VDD VSS T0 T1 T2 T3 T4 T5 TRIMP TRIMN BIAS offset_trim

* search logic with its kit drivers
XLOGIC VDD VSS CLK EN COMP OFF0 OFF1 OFF2 OFF3 OFF4 OFF5 OFF6 OFF7 OFF8
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A0B A1B A2B A3B A4B A5B A6B A7B A8B
+ T0 T1 T2 T3 T4 T5 SWAP SHORT PD PDB
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 RAW0 RAW1 RAW2 RAW3 RAW4 RAW5 RAW6 RAW7 RAW8 VALID canary_therm_ctrl

* MOS decoupling
* about 18 pF of gate puts sqrt(L/C) of a 1 nH supply feed near 7 ohm, under its series
* resistance, so edges on the supply do not ring on the die
XDECAP VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=470 l=5 nf=94 ad=136 as=136 pd=1128 ps=1128

* wire estimates
CWVA2 VA VSS 30f
CWVB2 VB VSS 30f
CWCOMP COMP VSS 5f
.ends canary_therm
