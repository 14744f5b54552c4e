* canary-therm comparator offset trim
.subckt offset_trim VDD VSS T0 T1 T2 T3 T4 T5 TRIMP TRIMN BIAS

* bit inverters
XI0N T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XI0P T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XI1P T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XI2P T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XI3P T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4N T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XI4P T4B T4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI5N T5B T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XI5P T5B T5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit sinks
* the unit is one W=0.42 L=13 nfet_01v8 on BIAS, about 1/75 of the bias diode's current
* (13 nA) for a step of 0.5 mV; bit k is one device of 2^k unit fingers, so each bit draws
* its own mismatch at a twelfth of the run time of separate units
XU0 BIT0 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=13 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1 BIT1 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=13 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XU2 BIT2 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=13 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XU3 BIT3 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=13 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
XU4 BIT4 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=13 nf=16 ad=1.949 as=1.949 pd=22.72 ps=22.72
* bit 5 is built of the same devices as bits 0 to 4 and the centre unit, because a merged
* device of 32 fingers carries a few percent more or less than 32 units at ss and ff, which
* moved the zero at code 32 by about 0.2 mV
XU5A BIT5 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=13 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU5B BIT5 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=13 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XU5C BIT5 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=13 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XU5D BIT5 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=13 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
XU5E BIT5 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=13 nf=16 ad=1.949 as=1.949 pd=22.72 ps=22.72
XU5F BIT5 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=13 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* centre unit
* one fixed unit on TRIMP puts the zero exactly at code 32
XC0 TRIMP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=13 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dummies
* a unit finger at each end of every row and a row of ten above and below the units
XDUM VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=15.12 l=13 nf=36 ad=4.385 as=4.385 pd=51.12 ps=51.12

* steering switches
* a set bit sinks its units from TRIMN, which acts as a lower V(INA) - V(INB)
XS0P BIT0 T0B TRIMP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS0N BIT0 T0 TRIMN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS1P BIT1 T1B TRIMP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS1N BIT1 T1 TRIMN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS2P BIT2 T2B TRIMP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS2N BIT2 T2 TRIMN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS3P BIT3 T3B TRIMP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS3N BIT3 T3 TRIMN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS4P BIT4 T4B TRIMP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS4N BIT4 T4 TRIMN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS5P BIT5 T5B TRIMP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS5N BIT5 T5 TRIMN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends offset_trim
