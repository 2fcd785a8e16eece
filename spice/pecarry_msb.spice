* Pecarry MSB array

.subckt pecarry_msb VDD VSS TOP2 VBPC X5 X6 X7 X8 X9

* A2 reference, 4 units on the 128 uA of CM12
* The reference cascodes drain onto TOP2, one source Vsg below VDD, so they run near triode at ff_hot
* while the unit cascodes have the bit nodes below them. At L = 2 um and a W/L of 90 they keep 0.13 V
* out of triode, and their sources stay within 10 mV of the units' Vds over the corners.
xs_ref1 s_ref1 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_ref1 TOP2 VBPC s_ref1 VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=2 nf=20 ad=26.1 as=28.71 pd=185.8 ps=204.38 $ W/L 90 centres the source Vds on the units, drawn as 20 fingers of 9 um
xs_ref2 s_ref2 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_ref2 TOP2 VBPC s_ref2 VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=2 nf=20 ad=26.1 as=28.71 pd=185.8 ps=204.38 $ W/L 90 centres the source Vds on the units, drawn as 20 fingers of 9 um
xs_ref3 s_ref3 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_ref3 TOP2 VBPC s_ref3 VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=2 nf=20 ad=26.1 as=28.71 pd=185.8 ps=204.38 $ W/L 90 centres the source Vds on the units, drawn as 20 fingers of 9 um
xs_ref4 s_ref4 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_ref4 TOP2 VBPC s_ref4 VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=2 nf=20 ad=26.1 as=28.71 pd=185.8 ps=204.38 $ W/L 90 centres the source Vds on the units, drawn as 20 fingers of 9 um

* A2 bit 5, 1 unit(s)
xs_b5_1 s_b5_1 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b5_1 X5 VBPC s_b5_1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X

* A2 bit 6, 2 unit(s)
xs_b6_1 s_b6_1 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b6_1 X6 VBPC s_b6_1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b6_2 s_b6_2 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b6_2 X6 VBPC s_b6_2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X

* A2 bit 7, 4 unit(s)
xs_b7_1 s_b7_1 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b7_1 X7 VBPC s_b7_1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b7_2 s_b7_2 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b7_2 X7 VBPC s_b7_2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b7_3 s_b7_3 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b7_3 X7 VBPC s_b7_3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b7_4 s_b7_4 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b7_4 X7 VBPC s_b7_4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X

* A2 bit 8, 8 unit(s)
xs_b8_1 s_b8_1 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b8_1 X8 VBPC s_b8_1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b8_2 s_b8_2 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b8_2 X8 VBPC s_b8_2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b8_3 s_b8_3 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b8_3 X8 VBPC s_b8_3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b8_4 s_b8_4 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b8_4 X8 VBPC s_b8_4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b8_5 s_b8_5 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b8_5 X8 VBPC s_b8_5 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b8_6 s_b8_6 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b8_6 X8 VBPC s_b8_6 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b8_7 s_b8_7 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b8_7 X8 VBPC s_b8_7 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b8_8 s_b8_8 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b8_8 X8 VBPC s_b8_8 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X

* A2 bit 9, 16 unit(s)
xs_b9_1 s_b9_1 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_1 X9 VBPC s_b9_1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_2 s_b9_2 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_2 X9 VBPC s_b9_2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_3 s_b9_3 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_3 X9 VBPC s_b9_3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_4 s_b9_4 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_4 X9 VBPC s_b9_4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_5 s_b9_5 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_5 X9 VBPC s_b9_5 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_6 s_b9_6 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_6 X9 VBPC s_b9_6 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_7 s_b9_7 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_7 X9 VBPC s_b9_7 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_8 s_b9_8 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_8 X9 VBPC s_b9_8 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_9 s_b9_9 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_9 X9 VBPC s_b9_9 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_10 s_b9_10 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_10 X9 VBPC s_b9_10 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_11 s_b9_11 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_11 X9 VBPC s_b9_11 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_12 s_b9_12 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_12 X9 VBPC s_b9_12 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_13 s_b9_13 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_13 X9 VBPC s_b9_13 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_14 s_b9_14 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_14 X9 VBPC s_b9_14 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_15 s_b9_15 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_15 X9 VBPC s_b9_15 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X
xs_b9_16 s_b9_16 TOP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 720 um2 for 0.2 % sigma at 32 uA
xc_b9_16 X9 VBPC s_b9_16 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32 $ narrow, two fingers on one drain, little VDD capacitance on X

* Edge stubs, one each side of every row, all terminals on VDD
xd_l1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ a unit high, short, so the edge columns see a neighbour at the unit spacing
xd_r1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ a unit high, short, so the edge columns see a neighbour at the unit spacing
xd_l2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ a unit high, short, so the edge columns see a neighbour at the unit spacing
xd_r2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ a unit high, short, so the edge columns see a neighbour at the unit spacing
xd_l3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ a unit high, short, so the edge columns see a neighbour at the unit spacing
xd_r3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ a unit high, short, so the edge columns see a neighbour at the unit spacing
xd_l4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ a unit high, short, so the edge columns see a neighbour at the unit spacing
xd_r4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ a unit high, short, so the edge columns see a neighbour at the unit spacing
xd_l5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ a unit high, short, so the edge columns see a neighbour at the unit spacing
xd_r5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ a unit high, short, so the edge columns see a neighbour at the unit spacing

* Gate line decoupling over every unit, two TOP2 plates above a VBPC plate
xct1_ref1 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_ref1 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_ref1 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_ref2 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_ref2 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_ref2 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_ref3 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_ref3 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_ref3 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_ref4 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_ref4 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_ref4 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b5_1 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b5_1 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b5_1 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b6_1 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b6_1 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b6_1 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b6_2 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b6_2 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b6_2 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b7_1 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b7_1 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b7_1 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b7_2 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b7_2 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b7_2 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b7_3 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b7_3 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b7_3 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b7_4 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b7_4 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b7_4 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b8_1 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b8_1 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b8_1 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b8_2 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b8_2 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b8_2 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b8_3 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b8_3 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b8_3 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b8_4 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b8_4 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b8_4 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b8_5 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b8_5 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b8_5 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b8_6 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b8_6 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b8_6 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b8_7 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b8_7 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b8_7 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b8_8 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b8_8 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b8_8 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_1 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_1 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_1 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_2 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_2 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_2 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_3 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_3 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_3 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_4 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_4 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_4 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_5 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_5 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_5 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_6 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_6 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_6 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_7 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_7 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_7 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_8 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_8 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_8 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_9 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_9 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_9 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_10 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_10 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_10 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_11 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_11 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_11 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_12 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_12 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_12 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_13 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_13 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_13 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_14 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_14 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_14 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_15 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_15 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_15 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
xct1_b9_16 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xct2_b9_16 TOP2 VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=26 $ a column wide, two long plates, since TOP2 starts up on 128 uA
xcv_b9_16 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=11.6 l=2 $ short, because VBPC starts up on the 4 uA of its sink, 0.5 us a pF
.ends pecarry_msb
