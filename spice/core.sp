* canary-therm temperature core

.subckt core VDD VSS VA VB DUMP PG PGS VCASC STACK X VCASA

* threshold stack
* weak inversion at 16/1; MN1 sits in deep n-well with its body on its source, which
* lowers the stack by about 0.15 V so the copies' cascodes fit at ss, -20 C and 1.595 V
XMN5 S1 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1 STACK STACK S1 S1 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* threshold-referenced branch
* strong inversion at one threshold of overdrive; three in series of three 0.5/10 fingers keep
* the finger's W/L and its model bin, and cut the 2.2 mV VGS sigma of one finger to a third;
* MB is built of the same groups
XMN2A1 D2 STACK N2A VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2A2 D2 STACK N2A VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2A3 D2 STACK N2A VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2B1 N2A STACK N2B VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2B2 N2A STACK N2B VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2B3 N2A STACK N2B VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2C1 N2B STACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2C2 N2B STACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2C3 N2B STACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascode holds MN2's drain near S1 whatever the supply: a twin of MN1 in its own p-well with
* its gate on the stack; a bias from VDD moved MN2's drain by 34 mV over the supply range
XMNC X STACK D2 D2 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16

* loop mirror
* 24 array units each, so the array step is I_T / 24; MP3's gate has its own port (PGS),
* tied to PG in the top, so that the return map can break the loop there
XMP4 X PG VDD VDD sky130_fd_pr__pfet_01v8 w=20.16 l=20 nf=24 ad=5.85 as=5.85 pd=54.24 ps=54.24
XMP3 STACK PGS VDD VDD sky130_fd_pr__pfet_01v8 w=20.16 l=20 nf=24 ad=5.85 as=5.85 pd=54.24 ps=54.24

* mirror line follower
* lifts X one nfet VGS above PG, so MN2 and its cascode keep headroom under the unit's 1.27 V VSG
XMF FD X PG PG sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* supply of the follower, a short pfet on PG at about 8 I_T, limits how fast the follower can
* lift PG; unlimited, a start-up overshoot lifted PG faster than the sink could bring it back
* and the core fell back to zero current at ff and 100 C. At 4 I_T the follower starved after
* each start at ff and 100 C and the core took 100 us to settle
XMFL FD PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* three long pfets held on, 0.1 to 0.3 uA, let the follower lift PG to VDD at zero current,
* where the one above is off; without them a DC state at 2.7 uA with PG mid-rail hid from the
* start-up sensor, and a single one at 0.9 uA outran the sink at ff and 100 C
XMFK1 FK1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFK2 FK2 VSS FK1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFK3 FD VSS FK2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink of two MN5 fingers, about 2 I_T
XMFS PG S1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
* X is the dominant pole: tied to VDD, so X and PG ride on supply ripple together
XCX X VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* cascode bias for the copies
* a 1.9/1 diode on I_T sits about 0.34 V of VSG above the short steering cascodes,
* which is the VSD left to every unit; it splits the room at code 255 so that units and
* VB-side cascodes both keep 0.10 V above VDsat at ss, -20 C and 1.595 V
XMCS VCASC S1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCD VCASC VCASC VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38

* VA copy cascode bias
* the same diode on its own line, so the array's steering kicks on VCASC never reach VA
XMCAS VCASA S1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCAD VCASA VCASA VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCVA VCASA VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* VA copy
* 14 units and their cascode, built like the array, into a stack of four MN5 fingers a side:
* density 14 / 24 / 4 = 0.146 of the core's stack
XMPA AS PG VDD VDD sky130_fd_pr__pfet_01v8 w=11.76 l=20 nf=14 ad=3.41 as=3.41 pd=31.8 ps=31.8
* the cascode is drawn as 7 fingers of 0.84: one 5.88 finger lifted AS by about 50 mV and moved
* MPA's current by 0.24 % at ss, where 0.84 fingers stay within 0.03 % of the 0.42 ones
XMPAC VA VCASA AS VDD sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 nf=7 ad=0.975 as=0.975 pd=8.6 ps=8.6
XMA2 A1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=18.56 as=18.56 pd=130.3 ps=130.3
XMA1 VA VA A1 A1 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=18.56 as=18.56 pd=130.3 ps=130.3

* VB diode
* sixteen of MN2's groups, so VB tracks MN2's threshold and overdrive at every corner
XMBA VB VB NBA VSS sky130_fd_pr__nfet_01v8 w=24 l=10 nf=48 ad=6.96 as=6.96 pd=75.84 ps=75.84
XMBB NBA VB NBB VSS sky130_fd_pr__nfet_01v8 w=24 l=10 nf=48 ad=6.96 as=6.96 pd=75.84 ps=75.84
XMBC NBB VB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=10 nf=48 ad=6.96 as=6.96 pd=75.84 ps=75.84

* dump
* twice MB's width, so it stays near VB while it takes the units not steered to VB
XMD DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=10 nf=32 ad=4.64 as=4.64 pd=50.56 ps=50.56

.ends core
