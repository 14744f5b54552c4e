* canary-therm start-up and power-down

.subckt startup VDD VSS VA STACK PG X VCASC VCASA PD PDB

* pull-up from the mirror line
* PG sits at VDD only while no current flows, and a unit's VSG below VDD once the core runs,
* which turns this device off there (below 1 nA at ff, 100 C, 2.005 V) at any stack voltage
XMPU SENSE STACK PUS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* its supply from PG opens in power-down, where PG sits at VDD and the stack at VSS, so the
* pull-up cannot hold SENSE against the switch below; the core runs with PG a unit's VSG
* below VDD, which turns this one off as well
XMPS PUS PD PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* zero-current sensor
* VA above one threshold pulls SENSE to VSS, which turns the injector off
XMSN SENSE VA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* power-down holds SENSE at VSS, so the injector and the kick stay off while the switches hold
* the core at zero current; SENSE rises again when PD falls, which restarts the core
XMSD SENSE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* power-down switches
* PD high and PDB low hold the core at zero current: the mirror line, both cascode lines and X
* at VDD, which turns every pfet of the core and the array off and leaves no charge on the
* reservoirs that sit between those lines and VDD, and the stack and the VA stack at VSS.
* L = 1 keeps each switch's leakage into its node at ff and 100 C under a thousandth of the
* core's current; on, each still holds its node within millivolts of its rail
XOPG PG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOX X PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOVC VCASC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOVA VCASA PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOST STACK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOVS VA PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends startup
