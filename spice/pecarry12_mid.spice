* Pecarry12 middle array

.subckt pecarry12_mid VDD VSS TOP2 VBPC TOP3 D3 D4 VREG TOP4 X4 X5 X6 X7

* A2 reference, 24 units on the 96 uA of CM12
* The reference cascodes drain onto TOP2, one source Vsg below VDD, so they take the longer channel
* of the 10-bit A2 reference cascodes at the same current density.
xs_ref1 s_ref1 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref1 TOP2 VBPC s_ref1 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref2 s_ref2 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref2 TOP2 VBPC s_ref2 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref3 s_ref3 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref3 TOP2 VBPC s_ref3 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref4 s_ref4 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref4 TOP2 VBPC s_ref4 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref5 s_ref5 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref5 TOP2 VBPC s_ref5 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref6 s_ref6 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref6 TOP2 VBPC s_ref6 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref7 s_ref7 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref7 TOP2 VBPC s_ref7 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref8 s_ref8 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref8 TOP2 VBPC s_ref8 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref9 s_ref9 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref9 TOP2 VBPC s_ref9 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref10 s_ref10 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref10 TOP2 VBPC s_ref10 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref11 s_ref11 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref11 TOP2 VBPC s_ref11 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref12 s_ref12 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref12 TOP2 VBPC s_ref12 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref13 s_ref13 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref13 TOP2 VBPC s_ref13 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref14 s_ref14 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref14 TOP2 VBPC s_ref14 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref15 s_ref15 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref15 TOP2 VBPC s_ref15 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref16 s_ref16 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref16 TOP2 VBPC s_ref16 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref17 s_ref17 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref17 TOP2 VBPC s_ref17 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref18 s_ref18 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref18 TOP2 VBPC s_ref18 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref19 s_ref19 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref19 TOP2 VBPC s_ref19 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref20 s_ref20 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref20 TOP2 VBPC s_ref20 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref21 s_ref21 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref21 TOP2 VBPC s_ref21 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref22 s_ref22 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref22 TOP2 VBPC s_ref22 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref23 s_ref23 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref23 TOP2 VBPC s_ref23 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density
xs_ref24 s_ref24 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_ref24 TOP2 VBPC s_ref24 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for a higher threshold, 10-bit density

* A2 bit 4, 1 unit(s)
xs_b4_1 s_b4_1 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b4_1 X4 VBPC s_b4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X

* A2 bit 5, 2 unit(s)
xs_b5_1 s_b5_1 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b5_1 X5 VBPC s_b5_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X
xs_b5_2 s_b5_2 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b5_2 X5 VBPC s_b5_2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X

* A2 bit 6, 4 unit(s)
xs_b6_1 s_b6_1 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b6_1 X6 VBPC s_b6_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X
xs_b6_2 s_b6_2 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b6_2 X6 VBPC s_b6_2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X
xs_b6_3 s_b6_3 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b6_3 X6 VBPC s_b6_3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X
xs_b6_4 s_b6_4 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b6_4 X6 VBPC s_b6_4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X

* A2 bit 7, 8 unit(s)
xs_b7_1 s_b7_1 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b7_1 X7 VBPC s_b7_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X
xs_b7_2 s_b7_2 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b7_2 X7 VBPC s_b7_2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X
xs_b7_3 s_b7_3 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b7_3 X7 VBPC s_b7_3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X
xs_b7_4 s_b7_4 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b7_4 X7 VBPC s_b7_4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X
xs_b7_5 s_b7_5 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b7_5 X7 VBPC s_b7_5 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X
xs_b7_6 s_b7_6 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b7_6 X7 VBPC s_b7_6 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X
xs_b7_7 s_b7_7 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b7_7 X7 VBPC s_b7_7 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X
xs_b7_8 s_b7_8 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_b7_8 X7 VBPC s_b7_8 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, little VDD capacitance on X

* A22 replica, 16 units always on
xs_r1 s_r1 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r1 TOP3 VBPC s_r1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r2 s_r2 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r2 TOP3 VBPC s_r2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r3 s_r3 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r3 TOP3 VBPC s_r3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r4 s_r4 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r4 TOP3 VBPC s_r4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r5 s_r5 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r5 TOP3 VBPC s_r5 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r6 s_r6 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r6 TOP3 VBPC s_r6 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r7 s_r7 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r7 TOP3 VBPC s_r7 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r8 s_r8 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r8 TOP3 VBPC s_r8 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r9 s_r9 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r9 TOP3 VBPC s_r9 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r10 s_r10 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r10 TOP3 VBPC s_r10 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r11 s_r11 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r11 TOP3 VBPC s_r11 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r12 s_r12 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r12 TOP3 VBPC s_r12 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r13 s_r13 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r13 TOP3 VBPC s_r13 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r14 s_r14 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r14 TOP3 VBPC s_r14 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r15 s_r15 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r15 TOP3 VBPC s_r15 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs_r16 s_r16 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 250 um2, the longest channel the models allow at 4 uA
xc_r16 TOP3 VBPC s_r16 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode

* Dummies
xs_d1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ unit size, array edge
xc_d1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit size, array edge
xs_d2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ unit size, array edge
xc_d2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit size, array edge
xs_d3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ unit size, array edge
xc_d3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit size, array edge
xs_d4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ unit size, array edge
xc_d4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit size, array edge
xs_d5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ unit size, array edge
xc_d5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit size, array edge
xs_d6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ unit size, array edge
xc_d6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit size, array edge

* CM23 input, M3 with its cascode
* Each M3 unit is the 10-bit M1 at its own 32 uA, so TOP3 and D3 sit where TOP1 and D1 do there.
xm3a D3 TOP3 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10-bit M1 unit
xm3b D3 TOP3 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10-bit M1 unit
xm3c TOP3 TOP3 D3 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=4 ad=17.4 as=26.1 pd=62.32 ps=93.48 $ twice the 10-bit M1c for 64 uA

* CM23 output, M4 as four M3 units
xm4a D4 TOP3 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M3 unit
xm4b D4 TOP3 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M3 unit
xm4c D4 TOP3 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M3 unit
xm4d D4 TOP3 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M3 unit
xm4cas TOP4 VREG D4 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=5 ad=34.8 as=34.8 pd=123.5 ps=123.5 $ the 10-bit M2c at the same 128 uA

* CM23 row ends
xmd1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M3 unit size, row end
xmd2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M3 unit size, row end

* Gate line decoupling
xcbp1 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ keeps the A2 line on VDD under ripple
xcbc1 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=10 $ holds the cascode gates to VDD under ripple
xct3 TOP3 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, holds TOP3 against the ripple that A22 carries

* Wire loads
cw4 X4 VSS 20f
cw5 X5 VSS 25f
cw6 X6 VSS 30f
cw7 X7 VSS 40f
cw8 TOP3 VSS 30f
cw9 D3 VSS 10f
cw10 D4 VSS 10f
cw11 TOP2 VSS 100f
cw12 TOP4 VSS 20f
.ends pecarry12_mid
