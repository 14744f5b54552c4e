* canary-therm start-up

.subckt startup VDD VSS VA STACK PG

* weak pull-up
* gated by the stack, so it is off once the core runs and on from zero current
XMPU SENSE STACK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* zero-current sensor
* VA above one threshold pulls SENSE to VSS, which turns the injector off
XMSN SENSE VA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* injector into the stack
* its VGS is below -1 V at the operating point, so it adds no current there
XMINJ VDD SENSE STACK VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror line kick
* pulls the mirror line down while SENSE is high, because the follower sink alone
* takes milliseconds to discharge the array's gate capacitance from zero current
XMKICK PG SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
CWSE SENSE VSS 5f
.ends startup
