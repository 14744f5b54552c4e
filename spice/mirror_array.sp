* canary-therm mirror array

.subckt mirror_array VDD VSS PG VCASC VB DUMP A0 A1 A2 A3 A4 A5 A6 A7 A8 A0B A1B A2B A3B A4B A5B A6B A7B A8B

* fixed bank
* 27 units always steered to VB place the 27 C crossing near code 320 of 512 at tt
XFIX FS PG VDD VDD sky130_fd_pr__pfet_01v8 w=22.68 l=20 nf=27 ad=6.58 as=6.58 pd=60.96 ps=60.96
XFIXC VB VCASC FS VDD sky130_fd_pr__pfet_01v8 w=11.34 l=0.15 nf=4 ad=3.289 as=3.289 pd=24.99 ps=24.99

* dummies
* a unit finger at each end of every row and a row of them above and below the units, with
* two spare pairs of the centroid plan; gates on PG like the units, every other terminal on VDD
XDUM VDD PG VDD VDD sky130_fd_pr__pfet_01v8 w=67.2 l=20 nf=80 ad=11.6 as=11.6 pd=92.8 ps=92.8

* units
* pfet_01v8 0.84/20 at about 50 nA: 1.5 % current sigma (60 fixed-seed samples at tt) and 0.25 V
* of VDsat; bit k, from 1 up, is one device of 2^(k-1) unit fingers, so each bit draws its own
* mismatch; the code counts half units
* half unit, bit 0
* two fingers of the unit's width in series; at L = 20 the pair carries 0.483 of a unit at tt,
* because the upper finger's body effect and the model's length dependence both take current, so
* each finger is 19.43 long, which centres the pair on half a unit over the three corners
XU0A N0 PG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=19.43 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XU0B S0 PG N0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=19.43 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* its steering pair is bit 1's at L = 0.2: at half bit 1's current and L = 0.15 its VSG was 31 mV
* lower, which left the VB side 0.077 V above VDsat at code 511, ss, -20 C and 1.595 V; at 0.2 the
* pair and the half unit keep 0.125 and 0.120 V
XSB0 VB GB0 S0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD0 DUMP GD0 S0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* whole units, bits 1 to 8
* steering pair
* the side whose gate sits on VCASC is the unit's cascode, the other side's gate is at VDD;
* 0.42 um of width a unit, the least that works, because every step swings their gates by
* about 1 V against VCASC; both sides share one diffusion in fingers of up to 3.36 um
XU1 S1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=20 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSB1 VB GB1 S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD1 DUMP GD1 S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2 S2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=20 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XSB2 VB GB2 S2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSD2 DUMP GD2 S2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XU3 S3 PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=20 nf=4 ad=0.9744 as=0.9744 pd=9.04 ps=9.04
XSB3 VB GB3 S3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSD3 DUMP GD3 S3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XU4 S4 PG VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=8 ad=1.949 as=1.949 pd=18.08 ps=18.08
XSB4 VB GB4 S4 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XSD4 DUMP GD4 S4 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XU5 S5 PG VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=20 nf=16 ad=3.898 as=3.898 pd=36.16 ps=36.16
XSB5 VB GB5 S5 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=2 ad=1.9488 as=1.9488 pd=14.6 ps=14.6
XSD5 DUMP GD5 S5 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=2 ad=1.9488 as=1.9488 pd=14.6 ps=14.6
XU6 S6 PG VDD VDD sky130_fd_pr__pfet_01v8 w=26.88 l=20 nf=32 ad=7.795 as=7.795 pd=72.32 ps=72.32
XSB6 VB GB6 S6 VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=4 ad=3.8976 as=3.8976 pd=29.2 ps=29.2
XSD6 DUMP GD6 S6 VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=4 ad=3.8976 as=3.8976 pd=29.2 ps=29.2
XU7 S7 PG VDD VDD sky130_fd_pr__pfet_01v8 w=53.76 l=20 nf=64 ad=15.59 as=15.59 pd=144.6 ps=144.6
XSB7 VB GB7 S7 VDD sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=8 ad=7.7952 as=7.7952 pd=58.4 ps=58.4
XSD7 DUMP GD7 S7 VDD sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=8 ad=7.7952 as=7.7952 pd=58.4 ps=58.4
XU8 S8 PG VDD VDD sky130_fd_pr__pfet_01v8 w=107.5 l=20 nf=128 ad=31.18 as=31.18 pd=289.3 ps=289.3
XSB8 VB GB8 S8 VDD sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 nf=16 ad=15.5904 as=15.5904 pd=116.8 ps=116.8
XSD8 DUMP GD8 S8 VDD sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 nf=16 ad=15.5904 as=15.5904 pd=116.8 ps=116.8

* steering gate drivers
* a fast nfet passes VCASC to the selected side and a slow pfet parks the other side at VDD,
* so the newly selected side turns on before the old one turns off and the unit's drain never floats
XNB0 GB0 A0 VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB0 GB0 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND0 GD0 A0B VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD0 GD0 A0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB1 GB1 A1 VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB1 GB1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND1 GD1 A1B VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1 GD1 A1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB2 GB2 A2 VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 GB2 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND2 GD2 A2B VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 GD2 A2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB3 GB3 A3 VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB3 GB3 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND3 GD3 A3B VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3 GD3 A3B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB4 GB4 A4 VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB4 GB4 A4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND4 GD4 A4B VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD4 GD4 A4B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB5 GB5 A5 VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB5 GB5 A5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND5 GD5 A5B VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD5 GD5 A5B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB6 GB6 A6 VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB6 GB6 A6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND6 GD6 A6B VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD6 GD6 A6B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB7 GB7 A7 VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB7 GB7 A7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND7 GD7 A7B VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD7 GD7 A7B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB8 GB8 A8 VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB8 GB8 A8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND8 GD8 A8B VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD8 GD8 A8B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


* VCASC reservoir
* tied to VDD, because VCASC is referred to it; takes the steering gates' charge at each step
XCV VCASC VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends mirror_array
