* Pecarry12 LSB core

.subckt pecarry12_lsb VDD VSS VBP1 VBPC TOP1 D1 D2 VREG TOP2 X0 X1 X2 X3

* A1 reference, 32 uA at the unit density
* Sixteen devices of about eight unit widths each keep the reference line's start-up short. Their wider
* channel sets full scale only, because every carry compares units with units.
xs_ref1 s_ref1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref1 VBP1 VBPC s_ref1 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref2 s_ref2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref2 VBP1 VBPC s_ref2 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref3 s_ref3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref3 VBP1 VBPC s_ref3 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref4 s_ref4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref4 VBP1 VBPC s_ref4 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref5 s_ref5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref5 VBP1 VBPC s_ref5 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref6 s_ref6 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref6 VBP1 VBPC s_ref6 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref7 s_ref7 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref7 VBP1 VBPC s_ref7 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref8 s_ref8 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref8 VBP1 VBPC s_ref8 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref9 s_ref9 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref9 VBP1 VBPC s_ref9 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref10 s_ref10 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref10 VBP1 VBPC s_ref10 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref11 s_ref11 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref11 VBP1 VBPC s_ref11 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref12 s_ref12 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref12 VBP1 VBPC s_ref12 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref13 s_ref13 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref13 VBP1 VBPC s_ref13 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref14 s_ref14 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref14 VBP1 VBPC s_ref14 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref15 s_ref15 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref15 VBP1 VBPC s_ref15 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes
xs_ref16 s_ref16 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=19 nf=8 ad=0.87 as=1.131 pd=7.64 ps=9.55 $ eight unit fingers of 0.75 um, so the narrow-channel effect matches the units
xc_ref16 VBP1 VBPC s_ref16 VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ eight unit cascodes

* A1 bit 0, 1 unit(s)
xs_b0_1 s_b0_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b0_1 X0 VBPC s_b0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction

* A1 bit 1, 2 unit(s)
xs_b1_1 s_b1_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b1_1 X1 VBPC s_b1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_b1_2 s_b1_2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b1_2 X1 VBPC s_b1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction

* A1 bit 2, 4 unit(s)
xs_b2_1 s_b2_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b2_1 X2 VBPC s_b2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_b2_2 s_b2_2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b2_2 X2 VBPC s_b2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_b2_3 s_b2_3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b2_3 X2 VBPC s_b2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_b2_4 s_b2_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b2_4 X2 VBPC s_b2_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction

* A1 bit 3, 8 unit(s)
xs_b3_1 s_b3_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b3_1 X3 VBPC s_b3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_b3_2 s_b3_2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b3_2 X3 VBPC s_b3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_b3_3 s_b3_3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b3_3 X3 VBPC s_b3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_b3_4 s_b3_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b3_4 X3 VBPC s_b3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_b3_5 s_b3_5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b3_5 X3 VBPC s_b3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_b3_6 s_b3_6 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b3_6 X3 VBPC s_b3_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_b3_7 s_b3_7 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b3_7 X3 VBPC s_b3_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_b3_8 s_b3_8 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_b3_8 X3 VBPC s_b3_8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction

* A11 replica, 16 units always on
xs_r1 s_r1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r1 TOP1 VBPC s_r1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r2 s_r2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r2 TOP1 VBPC s_r2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r3 s_r3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r3 TOP1 VBPC s_r3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r4 s_r4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r4 TOP1 VBPC s_r4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r5 s_r5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r5 TOP1 VBPC s_r5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r6 s_r6 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r6 TOP1 VBPC s_r6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r7 s_r7 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r7 TOP1 VBPC s_r7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r8 s_r8 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r8 TOP1 VBPC s_r8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r9 s_r9 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r9 TOP1 VBPC s_r9 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r10 s_r10 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r10 TOP1 VBPC s_r10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r11 s_r11 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r11 TOP1 VBPC s_r11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r12 s_r12 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r12 TOP1 VBPC s_r12 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r13 s_r13 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r13 TOP1 VBPC s_r13 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r14 s_r14 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r14 TOP1 VBPC s_r14 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r15 s_r15 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r15 TOP1 VBPC s_r15 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction
xs_r16 s_r16 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 14 um2 for 1.3 % sigma at 0.25 uA
xc_r16 TOP1 VBPC s_r16 VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit cascode, small drain junction

* Dummies
xs_d1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit size, array edge
xc_d1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit size, array edge
xs_d2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit size, array edge
xc_d2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit size, array edge
xs_d3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit size, array edge
xc_d3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit size, array edge
xs_d4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit size, array edge
xc_d4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit size, array edge
xs_d5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit size, array edge
xc_d5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit size, array edge
xs_d6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit size, array edge
xc_d6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit size, array edge
xs_d7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit size, array edge
xc_d7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit size, array edge
xs_d8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=19 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit size, array edge
xc_d8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit size, array edge

* CM12 input, M1 with its cascode
* M1 runs at the current density of the 10-bit M1, so TOP1 and D1 sit where they do there.
xm1 D1 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA at a W/L of 1, small so that A11 charges TOP1 quickly at power-up
xm1c TOP1 TOP1 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ lvt and wide, holds D1 near M1's Vdsat

* CM12 output, M2 as 24 M1 units
xm2_1 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_2 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_3 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_4 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_5 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_6 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_7 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_8 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_9 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_10 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_11 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_12 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_13 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_14 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_15 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_16 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_17 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_18 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_19 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_20 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_21 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_22 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_23 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2_24 D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit
xm2cas TOP2 VREG D2 VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=0.5 nf=4 ad=21.75 as=32.62 pd=77.32 ps=116 $ lvt and wide, keeps VREG low for the OTA pair

* CM12 row ends
xmd1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit size, row end
xmd2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M1 unit size, row end

* Gate line decoupling
xcbp1 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=10 $ keeps the A1 line on VDD under ripple
xcbp2 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=10 $ keeps the A1 line on VDD under ripple
xcbp3 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=10 $ keeps the A1 line on VDD under ripple
xcbc1 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=10 $ holds the cascode gates to VDD under ripple
xcbc2 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=10 $ holds the cascode gates to VDD under ripple
xct1 TOP1 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, holds TOP1 against the ripple that A11 carries

* Wire loads
cw0 X0 VSS 10f
cw1 X1 VSS 10f
cw2 X2 VSS 10f
cw3 X3 VSS 10f
cw4 TOP1 VSS 20f
cw5 D1 VSS 10f
cw6 D2 VSS 10f
cw7 TOP2 VSS 20f
cw8 VBP1 VSS 20f
.ends pecarry12_lsb
