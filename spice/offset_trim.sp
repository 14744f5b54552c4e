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

* unit sources
* each unit is two W=0.5 L=12 devices in series, 1/64 of the bias diode's W/L (about 15 nA);
* bit k repeats the unit 2^k times so every unit draws its own mismatch
XU0_0A BIT0 BIAS UNIT0_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU0_0B UNIT0_0 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU1_0A BIT1 BIAS UNIT1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU1_0B UNIT1_0 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU1_1A BIT1 BIAS UNIT1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU1_1B UNIT1_1 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU2_0A BIT2 BIAS UNIT2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU2_0B UNIT2_0 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU2_1A BIT2 BIAS UNIT2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU2_1B UNIT2_1 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU2_2A BIT2 BIAS UNIT2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU2_2B UNIT2_2 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU2_3A BIT2 BIAS UNIT2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU2_3B UNIT2_3 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_0A BIT3 BIAS UNIT3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_0B UNIT3_0 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_1A BIT3 BIAS UNIT3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_1B UNIT3_1 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_2A BIT3 BIAS UNIT3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_2B UNIT3_2 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_3A BIT3 BIAS UNIT3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_3B UNIT3_3 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_4A BIT3 BIAS UNIT3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_4B UNIT3_4 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_5A BIT3 BIAS UNIT3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_5B UNIT3_5 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_6A BIT3 BIAS UNIT3_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_6B UNIT3_6 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_7A BIT3 BIAS UNIT3_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_7B UNIT3_7 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_0A BIT4 BIAS UNIT4_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_0B UNIT4_0 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_1A BIT4 BIAS UNIT4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_1B UNIT4_1 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_2A BIT4 BIAS UNIT4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_2B UNIT4_2 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_3A BIT4 BIAS UNIT4_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_3B UNIT4_3 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_4A BIT4 BIAS UNIT4_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_4B UNIT4_4 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_5A BIT4 BIAS UNIT4_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_5B UNIT4_5 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_6A BIT4 BIAS UNIT4_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_6B UNIT4_6 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_7A BIT4 BIAS UNIT4_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_7B UNIT4_7 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_8A BIT4 BIAS UNIT4_8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_8B UNIT4_8 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_9A BIT4 BIAS UNIT4_9 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_9B UNIT4_9 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_10A BIT4 BIAS UNIT4_10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_10B UNIT4_10 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_11A BIT4 BIAS UNIT4_11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_11B UNIT4_11 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_12A BIT4 BIAS UNIT4_12 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_12B UNIT4_12 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_13A BIT4 BIAS UNIT4_13 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_13B UNIT4_13 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_14A BIT4 BIAS UNIT4_14 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_14B UNIT4_14 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_15A BIT4 BIAS UNIT4_15 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_15B UNIT4_15 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_0A BIT5 BIAS UNIT5_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_0B UNIT5_0 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_1A BIT5 BIAS UNIT5_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_1B UNIT5_1 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_2A BIT5 BIAS UNIT5_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_2B UNIT5_2 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_3A BIT5 BIAS UNIT5_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_3B UNIT5_3 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_4A BIT5 BIAS UNIT5_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_4B UNIT5_4 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_5A BIT5 BIAS UNIT5_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_5B UNIT5_5 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_6A BIT5 BIAS UNIT5_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_6B UNIT5_6 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_7A BIT5 BIAS UNIT5_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_7B UNIT5_7 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_8A BIT5 BIAS UNIT5_8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_8B UNIT5_8 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_9A BIT5 BIAS UNIT5_9 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_9B UNIT5_9 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_10A BIT5 BIAS UNIT5_10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_10B UNIT5_10 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_11A BIT5 BIAS UNIT5_11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_11B UNIT5_11 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_12A BIT5 BIAS UNIT5_12 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_12B UNIT5_12 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_13A BIT5 BIAS UNIT5_13 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_13B UNIT5_13 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_14A BIT5 BIAS UNIT5_14 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_14B UNIT5_14 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_15A BIT5 BIAS UNIT5_15 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_15B UNIT5_15 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_16A BIT5 BIAS UNIT5_16 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_16B UNIT5_16 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_17A BIT5 BIAS UNIT5_17 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_17B UNIT5_17 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_18A BIT5 BIAS UNIT5_18 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_18B UNIT5_18 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_19A BIT5 BIAS UNIT5_19 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_19B UNIT5_19 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_20A BIT5 BIAS UNIT5_20 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_20B UNIT5_20 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_21A BIT5 BIAS UNIT5_21 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_21B UNIT5_21 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_22A BIT5 BIAS UNIT5_22 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_22B UNIT5_22 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_23A BIT5 BIAS UNIT5_23 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_23B UNIT5_23 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_24A BIT5 BIAS UNIT5_24 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_24B UNIT5_24 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_25A BIT5 BIAS UNIT5_25 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_25B UNIT5_25 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_26A BIT5 BIAS UNIT5_26 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_26B UNIT5_26 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_27A BIT5 BIAS UNIT5_27 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_27B UNIT5_27 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_28A BIT5 BIAS UNIT5_28 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_28B UNIT5_28 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_29A BIT5 BIAS UNIT5_29 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_29B UNIT5_29 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_30A BIT5 BIAS UNIT5_30 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_30B UNIT5_30 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_31A BIT5 BIAS UNIT5_31 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU5_31B UNIT5_31 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58

* centre unit
* one fixed unit into TRIMN puts the zero exactly at code 32
XC0A TRIMN BIAS CENTRE VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
XC0B CENTRE BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58

* steering switches
XS0P TRIMP T0B BIT0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS0N TRIMN T0 BIT0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS1P TRIMP T1B BIT1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS1N TRIMN T1 BIT1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2P TRIMP T2B BIT2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2N TRIMN T2 BIT2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS3P TRIMP T3B BIT3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.4 ad=0.43 as=0.43 pd=3.58 ps=3.58
XS3N TRIMN T3 BIT3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.4 ad=0.43 as=0.43 pd=3.58 ps=3.58
XS4P TRIMP T4B BIT4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.4 ad=0.43 as=0.43 pd=3.58 ps=3.58
XS4N TRIMN T4 BIT4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.4 ad=0.43 as=0.43 pd=3.58 ps=3.58
XS5P TRIMP T5B BIT5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.4 ad=0.43 as=0.43 pd=3.58 ps=3.58
XS5N TRIMN T5 BIT5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.4 ad=0.43 as=0.43 pd=3.58 ps=3.58

* wire estimates
CWTP TRIMP VSS 10f
CWTN TRIMN VSS 10f
CWBI BIAS VSS 20f
.ends offset_trim
