* canary-therm comparator
.subckt comparator VDD VSS INA INB CLK SWAP SHORT TRIMP TRIMN BIAS OUT PD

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
* 1.25 Mohm from VDD sets about 1 uA through the diode; the tails and the trim units copy it,
* so the trim step follows the input pair's transconductance
* Each of the eight 168 um segments is four 42 um bars in series, as the layout draws them, so
* the schematic simulates the same contact heads as the extracted netlist.
XRB1A RB0 RB1A VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB1B RB1A RB1B VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB1C RB1B RB1C VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB1D RB1C RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB2A RB1 RB2A VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB2B RB2A RB2B VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB2C RB2B RB2C VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB2D RB2C RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB3A RB2 RB3A VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB3B RB3A RB3B VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB3C RB3B RB3C VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB3D RB3C RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB4A RB3 RB4A VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB4B RB4A RB4B VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB4C RB4B RB4C VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB4D RB4C RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB5A RB4 RB5A VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB5B RB5A RB5B VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB5C RB5B RB5C VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB5D RB5C RB5 VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB6A RB5 RB6A VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB6B RB6A RB6B VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB6C RB6B RB6C VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB6D RB6C RB6 VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB7A RB6 RB7A VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB7B RB7A RB7B VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB7C RB7B RB7C VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB7D RB7C RB7 VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB8A RB7 RB8A VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB8B RB8A RB8B VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB8C RB8B RB8C VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRB8D RB8C BIAS VSS sky130_fd_pr__res_high_po w=0.35 l=42
XMB BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* power-down
* a pfet between VDD and the resistor opens with PD, and an nfet holds BIAS at VSS, so the
* tails and the trim's units carry nothing; on, the pfet's few kilohms are under 0.3 % of the
* resistor's 1.25 Mohm
XPDR RB0 PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDB BIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first stage tail, four copies of the bias diode
* W/L = 4 keeps them in weak inversion, saturated at 0.15 V for 0.8 V common mode at ss, -20 C
XT1A TAIL1 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT1B TAIL1 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT1C TAIL1 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT1D TAIL1 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first stage input pair
* nfet_01v8 rather than lvt: its larger VGS leaves the pair 0.3 V of VDS under the pfet_01v8_lvt
* loads at 1.3 V common mode and 1.595 V; 20 um2 each for about 1 mV of threshold sigma
XPA TRIMP GATEA TAIL1 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB TRIMN GATEB TAIL1 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* first stage loads
* A pfet_01v8_lvt diode with a cross-coupled copy of 0.65 its width. The differential load is
* (1 - 0.65) / (1 + 0.65) of the diode's, so the gain of about 7 is a ratio of like devices at
* every corner, and the common mode sees only the low-VSG lvt diode that the headroom needs.
* Small W keeps the node light, so the two stages recover from a 50 mV input within the half cycle.
XLDA TRIMP TRIMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLDB TRIMN TRIMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCA TRIMP TRIMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1 ad=0.75 as=0.75 pd=5.78 ps=5.78
XLCB TRIMN TRIMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1 ad=0.75 as=0.75 pd=5.78 ps=5.78

* second stage tail, two copies of the bias diode
XT2A TAIL2 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2B TAIL2 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage input pair
* its offset is divided by the first stage's gain, so it can be small and fast
XNA AMPA TRIMP TAIL2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNB AMPB TRIMN TAIL2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second stage loads, the same 0.65 ratio at half the current
XMDA AMPA AMPA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB AMPB AMPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCA AMPA AMPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMCB AMPB AMPA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18

* clock buffer
XCK1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XCK2 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Drive the latch clock through L = 1 devices for edges of a few nanoseconds. A sharp edge
* let ngspice step across the whole evaluation at the default reltol and decide at random.
XCK3 CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK4 CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* StrongARM latch
* nfet inputs for the second stage's outputs near VDD - 0.5 V. Every node, the tail included,
* precharges to VDD while CLK is low, so no decision leaves a trace on the next and no node
* floats; a floating tail rang up to twice VDD in ngspice at the reset edge.
* The long tail and the L = 1 cross-coupled pairs slow regeneration to about a nanosecond,
* longer than ngspice's time step at the default reltol. With a faster latch the trapezoidal
* rule flipped the sign of the growing difference from step to step and decided at random.
XLT LTAIL CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLA LNODEA AMPA LTAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB LNODEB AMPB LTAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC DECIDEA DECIDEB LNODEA VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLD DECIDEB DECIDEA LNODEB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLE DECIDEA DECIDEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLF DECIDEB DECIDEA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLR1 DECIDEA CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLR2 DECIDEB CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLR3 LNODEA CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLR4 LNODEB CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLR5 LTAIL CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* decision inverters
* a weak pfet puts the trip point well below the common-mode fall that both outputs share
* before they split, so only the winning side ever sets the output latch
XDA1 SET DECIDEA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA2 SET DECIDEA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDB1 RESET DECIDEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB2 RESET DECIDEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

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

* power-down clears the output latch, so OUT sits low; the latch clock is held low in the top,
* which precharges every node of the StrongARM latch to VDD and leaves SET and RESET low
XQPD HOLD PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
XQO1 OUT HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQO2 OUT HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator
