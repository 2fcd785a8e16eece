* Pecarry12 trims

.subckt pecarry12_trim VDD VSS VBP1 VBPC NCAS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 TOP3 S9 S10 S11

* Code inverters
xin0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip0 TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip1 TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip2 TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin3 TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip3 TB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin4 TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip4 TB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin5 TB5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip5 TB5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin6 TB6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip6 TB6 T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin7 TB7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip7 TB7 T7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin8 TB8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip8 TB8 T8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin9 TB9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip9 TB9 T9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin10 TB10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip10 TB10 T10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin11 TB11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip11 TB11 T11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin12 TB12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip12 TB12 T12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin13 TB13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip13 TB13 T13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin14 TB14 T14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip14 TB14 T14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin15 TB15 T15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip15 TB15 T15 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin16 TB16 T16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip16 TB16 T16 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin17 TB17 T17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip17 TB17 T17 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin18 TB18 T18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip18 TB18 T18 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin19 TB19 T19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip19 TB19 T19 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input
xin20 TB20 T20 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
xip20 TB20 T20 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static input

* TS, 0.0625 uA a code into TOP3, code 16 at zero
* Each cascode is 1.5 A1 cascodes wide for every source unit it carries, which lifts its sources to
* the Vds of the A1 unit sources at every corner.

* TS bit 0, 0.0625 uA
xs0_1 s0_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xs0_2 s0_2 VBP1 s0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xs0_3 s0_3 VBP1 s0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xs0_4 q0 VBP1 s0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xc0 n0 VBPC q0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.825 l=1 ad=0.2392 as=0.2392 pd=2.23 ps=2.23 $ 1.5 A1 cascodes a unit
xst0 TOP3 TB0 n0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, fully on at TOP3 despite its body effect
xsd0 VSS T0 n0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump path, same size

* TS bit 1, 0.125 uA
xs1_1 s1_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 2 in series
xs1_2 q1 VBP1 s1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 2 in series
xc1 n1 VBPC q1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.825 l=1 ad=0.2392 as=0.2392 pd=2.23 ps=2.23 $ 1.5 A1 cascodes a unit
xst1 TOP3 TB1 n1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, fully on at TOP3 despite its body effect
xsd1 VSS T1 n1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump path, same size

* TS bit 2, 0.25 uA
xs2_1 q2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xc2 n2 VBPC q2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.825 l=1 ad=0.2392 as=0.2392 pd=2.23 ps=2.23 $ 1.5 A1 cascodes a unit
xst2 TOP3 TB2 n2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, fully on at TOP3 despite its body effect
xsd2 VSS T2 n2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump path, same size

* TS bit 3, 0.5 uA
xs3_1 q3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs3_2 q3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xc3 n3 VBPC q3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.65 l=1 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ 1.5 A1 cascodes a unit
xst3 TOP3 TB3 n3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, fully on at TOP3 despite its body effect
xsd3 VSS T3 n3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump path, same size

* TS bit 4, 1.0 uA
xs4_1 q4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs4_2 q4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs4_3 q4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs4_4 q4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xc4 n4 VBPC q4 VDD sky130_fd_pr__pfet_01v8_lvt w=3.3 l=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ 1.5 A1 cascodes a unit
xst4 TOP3 TB4 n4 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, fully on at TOP3 despite its body effect
xsd4 VSS T4 n4 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump path, same size

* TS zero point, four A1 units taken out of TOP3
* The offset is mirrored from A1-matched sources so that code 16 stays zero at every corner.
xs5_1 q5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs5_2 q5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs5_3 q5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs5_4 q5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xc5 ZERO VBPC q5 VDD sky130_fd_pr__pfet_01v8_lvt w=3.3 l=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ as xc4
xmz1 ZERO ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ M3 density, so its Vds equals TOP3 at every corner
xmz2 TOP3 ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copies the diode 1:1

* T9, 0.0625 uA a code under the cascode of one bit 9 unit, code 16 at zero
* The node sits about 0.42 V below VDD and follows it, so the sources are uncascoded A1 units and
* their drains carry no supply ripple into the bit.

* T9 bit 0, 0.0625 uA
xs_t9_0_1 s_t9_0_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xs_t9_0_2 s_t9_0_2 VBP1 s_t9_0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xs_t9_0_3 s_t9_0_3 VBP1 s_t9_0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xs_t9_0_4 n_t9_0 VBP1 s_t9_0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xst_t9_0 S9 TB5 n_t9_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t9_0 VSS T5 n_t9_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T9 bit 1, 0.125 uA
xs_t9_1_1 s_t9_1_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 2 in series
xs_t9_1_2 n_t9_1 VBP1 s_t9_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 2 in series
xst_t9_1 S9 TB6 n_t9_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t9_1 VSS T6 n_t9_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T9 bit 2, 0.25 uA
xs_t9_2_1 n_t9_2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xst_t9_2 S9 TB7 n_t9_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t9_2 VSS T7 n_t9_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T9 bit 3, 0.5 uA
xs_t9_3_1 n_t9_3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t9_3_2 n_t9_3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xst_t9_3 S9 TB8 n_t9_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t9_3 VSS T8 n_t9_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T9 bit 4, 1.0 uA
xs_t9_4_1 n_t9_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t9_4_2 n_t9_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t9_4_3 n_t9_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t9_4_4 n_t9_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xst_t9_4 S9 TB9 n_t9_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t9_4 VSS T9 n_t9_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T9 zero point, 4 A1 units taken out of S9 through a cascoded sink
xs_t9_zero_1 z_t9 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t9_zero_2 z_t9 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t9_zero_3 z_t9 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t9_zero_4 z_t9 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xmz_t9_1 z_t9 z_t9 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ diode of the zero-point mirror
xmz_t9_2 m_t9 z_t9 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copies the diode 1:1
xmz_t9_c S9 NCAS m_t9 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cascode on the bias line, so the sink ignores the node

* T10, 0.0625 uA a code under the cascode of one bit 10 unit, code 16 at zero
* The node sits about 0.42 V below VDD and follows it, so the sources are uncascoded A1 units and
* their drains carry no supply ripple into the bit.

* T10 bit 0, 0.0625 uA
xs_t10_0_1 s_t10_0_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xs_t10_0_2 s_t10_0_2 VBP1 s_t10_0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xs_t10_0_3 s_t10_0_3 VBP1 s_t10_0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xs_t10_0_4 n_t10_0 VBP1 s_t10_0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xst_t10_0 S10 TB10 n_t10_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t10_0 VSS T10 n_t10_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T10 bit 1, 0.125 uA
xs_t10_1_1 s_t10_1_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 2 in series
xs_t10_1_2 n_t10_1 VBP1 s_t10_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 2 in series
xst_t10_1 S10 TB11 n_t10_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t10_1 VSS T11 n_t10_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T10 bit 2, 0.25 uA
xs_t10_2_1 n_t10_2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xst_t10_2 S10 TB12 n_t10_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t10_2 VSS T12 n_t10_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T10 bit 3, 0.5 uA
xs_t10_3_1 n_t10_3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t10_3_2 n_t10_3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xst_t10_3 S10 TB13 n_t10_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t10_3 VSS T13 n_t10_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T10 bit 4, 1.0 uA
xs_t10_4_1 n_t10_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t10_4_2 n_t10_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t10_4_3 n_t10_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t10_4_4 n_t10_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xst_t10_4 S10 TB14 n_t10_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t10_4 VSS T14 n_t10_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T10 zero point, 4 A1 units taken out of S10 through a cascoded sink
xs_t10_zero_1 z_t10 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t10_zero_2 z_t10 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t10_zero_3 z_t10 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t10_zero_4 z_t10 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xmz_t10_1 z_t10 z_t10 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ diode of the zero-point mirror
xmz_t10_2 m_t10 z_t10 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copies the diode 1:1
xmz_t10_c S10 NCAS m_t10 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cascode on the bias line, so the sink ignores the node

* T11, 0.0625 uA a code under the cascode of one bit 11 unit, code 32 at zero
* The node sits about 0.42 V below VDD and follows it, so the sources are uncascoded A1 units and
* their drains carry no supply ripple into the bit.

* T11 bit 0, 0.0625 uA
xs_t11_0_1 s_t11_0_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xs_t11_0_2 s_t11_0_2 VBP1 s_t11_0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xs_t11_0_3 s_t11_0_3 VBP1 s_t11_0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xs_t11_0_4 n_t11_0 VBP1 s_t11_0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 4 in series
xst_t11_0 S11 TB15 n_t11_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t11_0 VSS T15 n_t11_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T11 bit 1, 0.125 uA
xs_t11_1_1 s_t11_1_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 2 in series
xs_t11_1_2 n_t11_1 VBP1 s_t11_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit, 2 in series
xst_t11_1 S11 TB16 n_t11_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t11_1 VSS T16 n_t11_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T11 bit 2, 0.25 uA
xs_t11_2_1 n_t11_2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xst_t11_2 S11 TB17 n_t11_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t11_2 VSS T17 n_t11_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T11 bit 3, 0.5 uA
xs_t11_3_1 n_t11_3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_3_2 n_t11_3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xst_t11_3 S11 TB18 n_t11_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t11_3 VSS T18 n_t11_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T11 bit 4, 1.0 uA
xs_t11_4_1 n_t11_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_4_2 n_t11_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_4_3 n_t11_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_4_4 n_t11_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xst_t11_4 S11 TB19 n_t11_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t11_4 VSS T19 n_t11_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T11 bit 5, 2.0 uA
xs_t11_5_1 n_t11_5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_5_2 n_t11_5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_5_3 n_t11_5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_5_4 n_t11_5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_5_5 n_t11_5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_5_6 n_t11_5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_5_7 n_t11_5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_5_8 n_t11_5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xst_t11_5 S11 TB20 n_t11_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fully on at the unit's source node
xsd_t11_5 VSS T20 n_t11_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump path, same size

* T11 zero point, 8 A1 units taken out of S11 through a cascoded sink
xs_t11_zero_1 z_t11 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_zero_2 z_t11 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_zero_3 z_t11 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_zero_4 z_t11 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_zero_5 z_t11 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_zero_6 z_t11 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_zero_7 z_t11 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xs_t11_zero_8 z_t11 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ A1 unit
xmz_t11_1 z_t11 z_t11 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ diode of the zero-point mirror
xmz_t11_2 m_t11 z_t11 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copies the diode 1:1
xmz_t11_c S11 NCAS m_t11 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode on the bias line, so the sink ignores the node

* Wire loads
cw0 TOP3 VSS 30f
cw1 VBP1 VSS 30f
cw2 ZERO VSS 10f
cw3 S9 VSS 20f
cw4 S10 VSS 20f
cw5 S11 VSS 20f
.ends pecarry12_trim
