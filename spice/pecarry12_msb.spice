* Pecarry12 MSB array

.subckt pecarry12_msb VDD VSS TOP4 VBPC X8 X9 X10 X11 S9 S10 S11

* A3 reference, 2 units on the 128 uA of CM23
xs_ref1 s_ref1 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_ref1 TOP4 VBPC s_ref1 VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.8 nf=16 ad=16.24 as=18.27 pd=65.28 ps=73.44 $ long for a higher threshold, 10-bit density
xs_ref2 s_ref2 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_ref2 TOP4 VBPC s_ref2 VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.8 nf=16 ad=16.24 as=18.27 pd=65.28 ps=73.44 $ long for a higher threshold, 10-bit density

* A3 bit 8, 1 unit(s)
xs_b8_1 s_b8_1 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b8_1 X8 VBPC s_b8_1 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X

* A3 bit 9, 2 unit(s)
* The first unit's source node is a port, where the trim of bit 9 adds its current.
xs_b9_1 S9 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b9_1 X9 VBPC S9 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X
xs_b9_2 s_b9_2 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b9_2 X9 VBPC s_b9_2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X

* A3 bit 10, 4 unit(s)
* The first unit's source node is a port, where the trim of bit 10 adds its current.
xs_b10_1 S10 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b10_1 X10 VBPC S10 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X
xs_b10_2 s_b10_2 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b10_2 X10 VBPC s_b10_2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X
xs_b10_3 s_b10_3 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b10_3 X10 VBPC s_b10_3 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X
xs_b10_4 s_b10_4 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b10_4 X10 VBPC s_b10_4 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X

* A3 bit 11, 8 unit(s)
* The first unit's source node is a port, where the trim of bit 11 adds its current.
xs_b11_1 S11 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b11_1 X11 VBPC S11 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X
xs_b11_2 s_b11_2 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b11_2 X11 VBPC s_b11_2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X
xs_b11_3 s_b11_3 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b11_3 X11 VBPC s_b11_3 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X
xs_b11_4 s_b11_4 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b11_4 X11 VBPC s_b11_4 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X
xs_b11_5 s_b11_5 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b11_5 X11 VBPC s_b11_5 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X
xs_b11_6 s_b11_6 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b11_6 X11 VBPC s_b11_6 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X
xs_b11_7 s_b11_7 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b11_7 X11 VBPC s_b11_7 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X
xs_b11_8 s_b11_8 TOP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 1440 um2 for 0.09 % sigma at 64 uA
xc_b11_8 X11 VBPC s_b11_8 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ four 8 um fingers, little VDD capacitance on X

* Dummies
xs_d1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ unit size, array edge
xc_d1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ unit size, array edge
xs_d2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ unit size, array edge
xc_d2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ unit size, array edge
xs_d3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ unit size, array edge
xc_d3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ unit size, array edge
xs_d4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ unit size, array edge
xc_d4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ unit size, array edge
xs_d5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ unit size, array edge
xc_d5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=18.32 ps=27.48 $ unit size, array edge

* Gate line decoupling
xcbp1 TOP4 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ keeps the A3 line on VDD under ripple
xcbp2 TOP4 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ keeps the A3 line on VDD under ripple

* Wire loads
cw8 X8 VSS 60f
cw9 X9 VSS 80f
cw10 X10 VSS 120f
cw11 X11 VSS 200f
cw12 TOP4 VSS 150f
cw13 S9 VSS 10f
cw14 S10 VSS 10f
cw15 S11 VSS 10f
.ends pecarry12_msb
