* Pecarry carry trim

.subckt pecarry_trim VDD VSS VBP1 VBPC T0 T1 T2 T3 T4 TOP1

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

* Bit 0, 0.25 uA from four A1 units in series
xs0a q0a VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit, four in series give a quarter
xs0b q0b VBP1 q0a VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit, four in series give a quarter
xs0c q0c VBP1 q0b VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit, four in series give a quarter
xs0d q0 VBP1 q0c VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit, four in series give a quarter

* Bit 1, 0.5 uA from two A1 units in series
xs1a q1a VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit, two in series give a half
xs1b q1 VBP1 q1a VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit, two in series give a half

* Bit 2, 1 uA
xs2a q2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit

* Bit 3, 2 uA
xs3a q3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit
xs3b q3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit

* Bit 4, 4 uA
xs4a q4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit
xs4b q4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit
xs4c q4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit
xs4d q4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit

* Cascodes
* Each is 1.5 A1 cascodes wide for every source unit it carries, which lifts its sources to the Vds
* of the A1 unit sources at every corner.
xc0 n0 VBPC q0 VDD sky130_fd_pr__pfet_01v8_lvt w=3.3 l=1 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ 1.5 A1 cascodes
xc1 n1 VBPC q1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.3 l=1 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ 1.5 A1 cascodes
xc2 n2 VBPC q2 VDD sky130_fd_pr__pfet_01v8_lvt w=3.3 l=1 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ 1.5 A1 cascodes
xc3 n3 VBPC q3 VDD sky130_fd_pr__pfet_01v8_lvt w=6.6 l=1 ad=1.91 as=1.91 pd=13.78 ps=13.78 $ three A1 cascodes
xc4 n4 VBPC q4 VDD sky130_fd_pr__pfet_01v8_lvt w=13.2 l=1 ad=3.83 as=3.83 pd=26.98 ps=26.98 $ six A1 cascodes

* Steering, into TOP1 when the bit is set
xst0 TOP1 TB0 n0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, fully on at TOP1 despite its body effect
xsd0 VSS T0 n0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump path, same size
xst1 TOP1 TB1 n1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, fully on at TOP1 despite its body effect
xsd1 VSS T1 n1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump path, same size
xst2 TOP1 TB2 n2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, fully on at TOP1 despite its body effect
xsd2 VSS T2 n2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump path, same size
xst3 TOP1 TB3 n3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, fully on at TOP1 despite its body effect
xsd3 VSS T3 n3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump path, same size
xst4 TOP1 TB4 n4 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, fully on at TOP1 despite its body effect
xsd4 VSS T4 n4 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump path, same size

* Zero point, four A1 units taken out of TOP1
* The offset is mirrored from A1-matched sources so that code 16 stays zero at every corner.
xs5a q5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit
xs5b q5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit
xs5c q5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit
xs5d q5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ A1 unit
xc5 ZERO VBPC q5 VDD sky130_fd_pr__pfet_01v8_lvt w=13.2 l=1 ad=3.83 as=3.83 pd=26.98 ps=26.98 $ six A1 cascodes, as xc4
xmz1 ZERO ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ M1 density, so its Vds equals TOP1 at every corner
xmz2 TOP1 ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copies the diode 1:1

* CM12 gate decoupling
xct1 TOP1 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, halves the supply ripple that A11 puts on TOP1

* Wire loads
cw0 TOP1 VSS 30f
cw1 VBP1 VSS 20f
cw2 ZERO VSS 10f
.ends pecarry_trim
