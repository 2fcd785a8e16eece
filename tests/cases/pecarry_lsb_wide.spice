* Pecarry LSB core drawn from the wide placement table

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

* Dummies: the partner of bit 0 across the centre, and a cascode-sized stub at each end of every row
xs_d1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=14 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, mirrors bit 0 across the centre
xc_d1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ unit size, mirrors bit 0 across the centre
xd_stub1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour
xd_stub20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode size, gives the row-end unit a neighbour

* CM12 input, M1 with its cascode
xm1 D1 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 200 um2 at a W/L of 8, so TOP1 stays near 0.68 V hot, 0.23 % ratio sigma
xm1c TOP1 TOP1 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=360 l=0.5 nf=12 ad=52.2 as=60.9 pd=363.48 ps=424.06 $ lvt, 360 um in twelve 30 um fingers, so its low Vgs leaves M1 over 50 mV above Vdsat

* CM12 output, M2 as four M1 units
xm2a D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M1 unit
xm2b D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M1 unit
xm2c D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M1 unit
xm2d D2 TOP1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M1 unit
xm2cas TOP2 VREG D2 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=5 ad=34.8 as=34.8 pd=241.74 ps=241.74 $ lvt and wide, keeps VREG low for the OTA pair, drawn as five 40 um fingers

* CM12 row ends
xmd1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M1 unit size, row end
xmd2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M1 unit size, row end

* Gate line decoupling, one MIM cap over every unit, in bands of two rows
xcbp1 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp2 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp3 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp4 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp5 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp6 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp7 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp8 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp9 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp10 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp11 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp12 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp13 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp14 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp15 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp16 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp17 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp18 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp19 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp20 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp21 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp22 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp23 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp24 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp25 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp26 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp27 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp28 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp29 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp30 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp31 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp32 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbc1 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc2 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc3 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc4 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc5 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc6 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc7 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc8 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc9 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc10 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc11 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc12 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc13 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc14 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc15 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc16 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc17 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc18 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc19 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc20 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc21 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc22 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc23 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc24 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc25 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc26 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc27 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc28 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc29 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc30 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc31 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc32 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc33 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc34 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc35 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc36 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc37 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc38 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc39 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc40 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc41 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc42 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc43 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc44 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc45 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc46 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc47 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc48 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands

* Capacitors over the two dummy columns, in the same bands
xcbc49 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc50 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc51 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc52 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc53 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc54 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc55 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc56 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc57 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc58 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc59 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc60 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbp33 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp34 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp35 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp36 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp37 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp38 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp39 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp40 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
.ends pecarry_lsb
