* canary-therm mirror array

.subckt mirror_array VDD VSS PG STACK A0 A1 A2 A3 A4 A5 A6 A7 A0B A1B A2B A3B A4B A5B A6B A7B

* fixed bank
* 302 units of 0.42/4 place the 27 C crossing near code 128 at tt
XFIX STACK PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=126.84 l=4 nf=302 ad=36.78 as=36.78 pd=254.3 ps=254.3

* switched bits
* each bit is one device of its summed unit area, so it draws its own mismatch
* every mirror device is built of 0.42 um fingers, so all of them sit in one model bin
XU0 STACK G0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1 STACK G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XU2 STACK G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XU3 STACK G3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=4 nf=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XU4 STACK G4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=4 nf=16 ad=1.949 as=1.949 pd=14.02 ps=14.02
XU5 STACK G5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13.44 l=4 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46
XU6 STACK G6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=26.88 l=4 nf=64 ad=7.795 as=7.795 pd=54.34 ps=54.34
XU7 STACK G7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=53.76 l=4 nf=128 ad=15.59 as=15.59 pd=108.1 ps=108.1

* gate switches
* a transmission gate passes PG while the bit is set, a pull-up parks the gate at VDD otherwise
XTN0 PG A0 G0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP0 PG A0B G0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF0 G0 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN1 PG A1 G1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP1 PG A1B G1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF1 G1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN2 PG A2 G2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP2 PG A2B G2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF2 G2 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN3 PG A3 G3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP3 PG A3B G3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF3 G3 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN4 PG A4 G4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP4 PG A4B G4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF4 G4 A4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN5 PG A5 G5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP5 PG A5B G5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF5 G5 A5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN6 PG A6 G6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP6 PG A6B G6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF6 G6 A6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN7 PG A7 G7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP7 PG A7B G7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF7 G7 A7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
CWG0 G0 VSS 5f
CWG1 G1 VSS 7f
CWG2 G2 VSS 9f
CWG3 G3 VSS 11f
CWG4 G4 VSS 13f
CWG5 G5 VSS 15f
CWG6 G6 VSS 17f
CWG7 G7 VSS 19f
.ends mirror_array
