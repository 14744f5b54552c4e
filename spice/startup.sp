* canary-therm start-up

.subckt startup VDD VSS VA STACK PG X

* pull-up from the mirror line
* PG sits at VDD only while no current flows, and a unit's VSG below VDD once the core runs,
* which turns this device off there (below 1 nA at ff, 100 C, 2.005 V) at any stack voltage
XMPU SENSE STACK PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* zero-current sensor
* VA above one threshold pulls SENSE to VSS, which turns the injector off
XMSN SENSE VA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* injector into the stack
* its VGS is below -1 V at the operating point, so it adds no current there
XMINJ VDD SENSE STACK VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower kick
* pulls X, the follower's gate, down while SENSE is high; the follower then takes the mirror
* line down with it, which a pull-down on PG itself cannot do against the follower
XMKICK X SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror line kick
* with the follower off, only this and the follower's sink discharge the array's gates
XMKPG PG SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
CWSE SENSE VSS 5f
.ends startup
