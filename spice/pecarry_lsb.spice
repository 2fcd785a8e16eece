* Pecarry LSB core

.subckt pecarry_lsb VDD VSS VBP1 VBPC TOP1 D1 D2 VREG TOP2 X0 X1 X2 X3 X4

* A1 reference, 16 units on the 16 uA sink
xs_ref1 s_ref1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref1 VBP1 VBPC s_ref1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref2 s_ref2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref2 VBP1 VBPC s_ref2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref3 s_ref3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref3 VBP1 VBPC s_ref3 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref4 s_ref4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref4 VBP1 VBPC s_ref4 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref5 s_ref5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref5 VBP1 VBPC s_ref5 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref6 s_ref6 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref6 VBP1 VBPC s_ref6 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref7 s_ref7 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref7 VBP1 VBPC s_ref7 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref8 s_ref8 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref8 VBP1 VBPC s_ref8 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref9 s_ref9 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref9 VBP1 VBPC s_ref9 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref10 s_ref10 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref10 VBP1 VBPC s_ref10 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref11 s_ref11 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref11 VBP1 VBPC s_ref11 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref12 s_ref12 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref12 VBP1 VBPC s_ref12 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref13 s_ref13 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref13 VBP1 VBPC s_ref13 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref14 s_ref14 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref14 VBP1 VBPC s_ref14 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref15 s_ref15 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref15 VBP1 VBPC s_ref15 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_ref16 s_ref16 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_ref16 VBP1 VBPC s_ref16 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction

* A1 bit 0, 1 unit(s)
xs_b0_1 s_b0_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b0_1 X0 VBPC s_b0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction

* A1 bit 1, 2 unit(s)
xs_b1_1 s_b1_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b1_1 X1 VBPC s_b1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b1_2 s_b1_2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b1_2 X1 VBPC s_b1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction

* A1 bit 2, 4 unit(s)
xs_b2_1 s_b2_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b2_1 X2 VBPC s_b2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b2_2 s_b2_2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b2_2 X2 VBPC s_b2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b2_3 s_b2_3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b2_3 X2 VBPC s_b2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b2_4 s_b2_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b2_4 X2 VBPC s_b2_4 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction

* A1 bit 3, 8 unit(s)
xs_b3_1 s_b3_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b3_1 X3 VBPC s_b3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b3_2 s_b3_2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b3_2 X3 VBPC s_b3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b3_3 s_b3_3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b3_3 X3 VBPC s_b3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b3_4 s_b3_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b3_4 X3 VBPC s_b3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b3_5 s_b3_5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b3_5 X3 VBPC s_b3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b3_6 s_b3_6 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b3_6 X3 VBPC s_b3_6 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b3_7 s_b3_7 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b3_7 X3 VBPC s_b3_7 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b3_8 s_b3_8 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b3_8 X3 VBPC s_b3_8 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction

* A1 bit 4, 16 unit(s)
xs_b4_1 s_b4_1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_1 X4 VBPC s_b4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_2 s_b4_2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_2 X4 VBPC s_b4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_3 s_b4_3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_3 X4 VBPC s_b4_3 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_4 s_b4_4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_4 X4 VBPC s_b4_4 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_5 s_b4_5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_5 X4 VBPC s_b4_5 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_6 s_b4_6 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_6 X4 VBPC s_b4_6 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_7 s_b4_7 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_7 X4 VBPC s_b4_7 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_8 s_b4_8 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_8 X4 VBPC s_b4_8 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_9 s_b4_9 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_9 X4 VBPC s_b4_9 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_10 s_b4_10 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_10 X4 VBPC s_b4_10 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_11 s_b4_11 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_11 X4 VBPC s_b4_11 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_12 s_b4_12 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_12 X4 VBPC s_b4_12 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_13 s_b4_13 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_13 X4 VBPC s_b4_13 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_14 s_b4_14 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_14 X4 VBPC s_b4_14 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_15 s_b4_15 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_15 X4 VBPC s_b4_15 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_b4_16 s_b4_16 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_b4_16 X4 VBPC s_b4_16 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction

* A11 replica, 32 units always on
xs_r1 s_r1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r1 TOP1 VBPC s_r1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r2 s_r2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r2 TOP1 VBPC s_r2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r3 s_r3 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r3 TOP1 VBPC s_r3 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r4 s_r4 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r4 TOP1 VBPC s_r4 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r5 s_r5 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r5 TOP1 VBPC s_r5 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r6 s_r6 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r6 TOP1 VBPC s_r6 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r7 s_r7 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r7 TOP1 VBPC s_r7 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r8 s_r8 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r8 TOP1 VBPC s_r8 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r9 s_r9 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r9 TOP1 VBPC s_r9 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r10 s_r10 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r10 TOP1 VBPC s_r10 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r11 s_r11 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r11 TOP1 VBPC s_r11 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r12 s_r12 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r12 TOP1 VBPC s_r12 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r13 s_r13 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r13 TOP1 VBPC s_r13 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r14 s_r14 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r14 TOP1 VBPC s_r14 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r15 s_r15 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r15 TOP1 VBPC s_r15 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r16 s_r16 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r16 TOP1 VBPC s_r16 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r17 s_r17 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r17 TOP1 VBPC s_r17 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r18 s_r18 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r18 TOP1 VBPC s_r18 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r19 s_r19 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r19 TOP1 VBPC s_r19 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r20 s_r20 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r20 TOP1 VBPC s_r20 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r21 s_r21 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r21 TOP1 VBPC s_r21 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r22 s_r22 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r22 TOP1 VBPC s_r22 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r23 s_r23 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r23 TOP1 VBPC s_r23 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r24 s_r24 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r24 TOP1 VBPC s_r24 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r25 s_r25 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r25 TOP1 VBPC s_r25 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r26 s_r26 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r26 TOP1 VBPC s_r26 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r27 s_r27 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r27 TOP1 VBPC s_r27 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r28 s_r28 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r28 TOP1 VBPC s_r28 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r29 s_r29 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r29 TOP1 VBPC s_r29 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r30 s_r30 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r30 TOP1 VBPC s_r30 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r31 s_r31 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r31 TOP1 VBPC s_r31 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction
xs_r32 s_r32 VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 31 um2 for 0.9 % sigma at 1 uA
xc_r32 TOP1 VBPC s_r32 VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit cascode, small drain junction

* Dummies: a ring around the array and a pair beside its centre
xs_d1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d38 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d38 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d39 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d39 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d40 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d40 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d41 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d41 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xs_d42 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair
xc_d42 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, ring or centre pair

* CM12 input, M1 with its cascode
xm1 D1 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 200 um2 at a W/L of 8, so TOP1 stays near 0.68 V hot, 0.23 % ratio sigma
xm1c TOP1 TOP1 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=2 ad=17.4 as=8.7 pd=121.16 ps=60.58 $ lvt and wide, holds D1 near M1's Vdsat, drawn as two 30 um fingers

* CM12 output, M2 as four M1 units
xm2a D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M1 unit
xm2b D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M1 unit
xm2c D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M1 unit
xm2d D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M1 unit
xm2cas TOP2 VREG D2 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=5 ad=34.8 as=34.8 pd=241.74 ps=241.74 $ lvt and wide, keeps VREG low for the OTA pair, drawn as five 40 um fingers

* CM12 row ends
xmd1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M1 unit size, row end
xmd2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M1 unit size, row end

* Gate line decoupling over the array
xcbp1 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=10 $ keeps the A1 line on VDD under ripple, one of three over the row pairs
xcbp2 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=10 $ keeps the A1 line on VDD under ripple, one of three over the row pairs
xcbp3 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=10 $ keeps the A1 line on VDD under ripple, one of three over the row pairs
xcbc1 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=10 $ holds the cascode gates to VDD under ripple, one of three over the row pairs
xcbc2 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=10 $ holds the cascode gates to VDD under ripple, one of three over the row pairs
xcbc3 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=10 $ holds the cascode gates to VDD under ripple, one of three over the row pairs
.ends pecarry_lsb
