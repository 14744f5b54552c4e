* canary-therm start-up

.subckt startup VDD VSS VA STACK PG X

* pull-up from the mirror line
* PG sits at VDD only while no current flows, and a unit's VSG below VDD once the core runs,
* which turns this device off there (below 1 nA at ff, 100 C, 2.005 V) at any stack voltage
XMPU SENSE STACK PG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* zero-current sensor
* VA above one threshold pulls SENSE to VSS, which turns the injector off
XMSN SENSE VA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* injector into the stack
* a pfet from VDD, because an nfet's source rides up on the stack and leaves it in weak
* inversion at ss and -20 C; the inverter draws nothing once SENSE sits at VSS
XMIN SENSEB SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP SENSEB SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMINJ STACK SENSEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower kick
* pulls X, the follower's gate, down while SENSE is high, so the follower lets go of PG and
* the follower's sink, fed by the injected stack current, takes PG down. A kick on PG itself
* also lowered the sensor's own supply and left a DC state with SENSE stuck at 0.86 V
XMKICK X SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
CWSE SENSE VSS 5f
CWSB SENSEB VSS 3f
.ends startup
