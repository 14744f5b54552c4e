* canary-therm comparator
.subckt comparator VDD VSS INA INB CLK SWAP SHORT TRIMP TRIMN BIAS OUT

* input switch control
* gate A takes INA when SHORT or not SWAP, INB otherwise; gate B takes INA when SHORT or SWAP
XSI1 SWAPB SWAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XSI2 SWAPB SWAP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB1 STRAIGHT SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XSB2 STRAIGHT SWAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XSB3 STRAIGHT SWAP STACKB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB4 STACKB SHORT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC1 CROSSED SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XSC2 CROSSED SWAPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XSC3 CROSSED SWAPB STACKC VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC4 STACKC SHORT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD1 STRAIGHTB STRAIGHT VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XSD2 STRAIGHTB STRAIGHT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSE1 CROSSEDB CROSSED VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XSE2 CROSSEDB CROSSED VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input transmission gates
* lvt on both sides, because at 0.8 V common mode and 1.6 V supply a pfet_01v8 is off and an
* nfet_01v8 with body effect barely conducts; L=0.4 keeps the off leakage between VA and VB low
XTA1 INA CROSSEDB GATEA VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.4 ad=0.44 as=0.44 pd=3.58 ps=3.58
XTA2 INA CROSSED GATEA VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.4 ad=0.44 as=0.44 pd=3.58 ps=3.58
XTB1 INB CROSSED GATEA VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.4 ad=0.44 as=0.44 pd=3.58 ps=3.58
XTB2 INB CROSSEDB GATEA VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.4 ad=0.44 as=0.44 pd=3.58 ps=3.58
XTC1 INB STRAIGHT GATEB VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.4 ad=0.44 as=0.44 pd=3.58 ps=3.58
XTC2 INB STRAIGHTB GATEB VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.4 ad=0.44 as=0.44 pd=3.58 ps=3.58
XTD1 INA STRAIGHTB GATEB VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.4 ad=0.44 as=0.44 pd=3.58 ps=3.58
XTD2 INA STRAIGHT GATEB VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.4 ad=0.44 as=0.44 pd=3.58 ps=3.58

* bias
* R = 1.25 Mohm in eight segments sets about 1 uA through the diode (gm/ID near 15)
XMB BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB1 BIAS RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=168
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=168
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=168
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=168
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.35 l=168
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=0.35 l=168
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=0.35 l=168
XRB8 RB7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=168

* preamplifier tail, eight copies of the bias diode
XMT1 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT7 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT8 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamplifier input pair
* gm/ID about 17 at 4 uA; the wide pair keeps VSG low enough for 0.8 V common mode at 1.6 V
XPA TRIMP GATEA TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=1.2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XPB TRIMN GATEB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=1.2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* preamplifier loads
* 69 kohm keeps the outputs near 0.3 V, below the input pair's saturation limit at 0.3 V common mode
XRLA TRIMP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=74
XRLB TRIMN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=74

* kickback filter
* 200 fF on each output absorbs the latch's clock kick before it reaches the inputs
* through the pair's gate-drain capacitance, and sets the preamplifier bandwidth near 10 MHz
XCFA TRIMP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCFB TRIMN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* clock buffer
XCK1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK2 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* StrongARM latch
* pfet inputs, because the preamplifier outputs sit near 0.35 V; outputs reset low while CLK is low
XLT LTAIL CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLA LNODEA TRIMP LTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLB LNODEB TRIMN LTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLC DECIDEA DECIDEB LNODEA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD DECIDEB DECIDEA LNODEB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLE DECIDEA DECIDEB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF DECIDEB DECIDEA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR1 DECIDEA CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLR2 DECIDEB CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLR3 LNODEA CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLR4 LNODEB CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* decision buffers
* two inverters on each side, so the latch outputs see equal loads whatever the held state;
* a state-dependent load here left a memory offset of about 1 mV. The weak nfet of the first
* inverter lifts its trip point above the common-mode rise that both outputs share before they split
XDA1 SETB DECIDEA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDA2 SETB DECIDEA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB1 RESETB DECIDEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDB2 RESETB DECIDEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDC1 SET SETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDC2 SET SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDD1 RESET RESETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDD2 RESET RESETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output latch
* NOR set-reset pair; both inputs low during reset hold the last result
XQA1 HOLD RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XQA2 HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XQA3 HOLD HOLDB STACKQ VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQA4 STACKQ RESET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQB1 HOLDB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XQB2 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XQB3 HOLDB HOLD STACKQB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQB4 STACKQB SET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output driver
XQO1 OUT HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQO2 OUT HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
CWGA GATEA VSS 5f
CWGB GATEB VSS 5f
CWTP TRIMP VSS 8f
CWTN TRIMN VSS 8f
CWDA DECIDEA VSS 2f
CWDB DECIDEB VSS 2f
CWCK CLKB VSS 3f
CWBI BIAS VSS 5f
.ends comparator
