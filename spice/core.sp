* canary-therm temperature core

.subckt core VDD VSS VA VB PG STACK

* stacked diodes
* wide and short for weak inversion, so VA keeps the nfet_01v8 threshold slope and the stack stays low
XMN5 VA VA VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1 STACK STACK VA VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* threshold-referenced branch
* long and narrow, so its overdrive is about one threshold at 1 to 2 uA
XMN2 PG STACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* loop diode
* pfet_01v8_lvt, so that MN2's drain sits one low VSG under VDD and MN2 stays saturated at 1.595 V
* MP4 is 264 array units of 0.42/4, which sets 0.94 C per array unit at tt
XMP4 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=110.88 l=4 nf=264 ad=32.16 as=32.16 pd=222.3 ps=222.3

* VB copy and diode
* copy at 1.5 times MP4, cascoded with its gate on VSS to hold the copy's VDS against the supply
XMPB CASC PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=166.32 l=4 nf=396 ad=48.23 as=48.23 pd=333.2 ps=333.2
XMPC VB VSS CASC VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* nfet_01v8_lvt diode in moderate inversion sets VB a gap below VA with a 0.1 mV/K smaller slope
XMDB VB VB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
CWPG PG VSS 60f
CWST STACK VSS 20f
CWVA VA VSS 15f
CWVB VB VSS 15f
.ends core
