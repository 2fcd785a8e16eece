* Pecarry bias generator

.subckt pecarry_bias VDD VSS IREF VBPC VH NREF1 NTRIM NOTA

* Input diode, self-cascoded
xmn0 n0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long L for mirror accuracy at 10 uA
xmn0c IREF IREF n0 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, so n0 sits about 0.15 V above its Vdsat

* A1 reference sink, 16 uA
xmn1 n1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.6 times the input diode
xmn1c NREF1 IREF n1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same density as xmn0c

* Trim offset sink, 4 uA
xmn2 n2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 trim steps of 0.25 uA
xmn2c NTRIM IREF n2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as xmn0c

* OTA reference sink, 2 uA
xmn3 n3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA reference current
xmn3c NOTA IREF n3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as xmn0c

* Cascode gate line
xmn4 VBPC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ plain sink, because VBPC falls to 0.3 V at ss_cold
xmpc VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=20 ad=1.39 as=1.39 pd=10.18 ps=10.18 $ weaker than a source unit, leaves 0.15 V of source margin
xcpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds the cascode gates to VDD under ripple

* Off-level replica current, 4 uA
xmn5 n5 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica chain current
xmn5c nh IREF n5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as xmn0c
xmph nh nh VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, small Vdsat for the ss_cold headroom
xmpg vgh nh VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of xmph

* Off-level replica chain
xmfr vgh vgh vhr VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower replica at the follower density
xrh vhr vxr VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 90 kohm, 0.36 V at 4 uA keeps the off switches 0.34 V off at ff_hot
xmrs VSS VSS vxr vxr sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ switch replica at the bit current density

* Off-level follower
xmf VDD vgh VH VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sources the switch gate charge
xmn6 VH IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA keeps the follower on at its replica density
xcvh VH VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF against the droop of a full-scale step

* Wire loads
cw1 IREF VSS 20f
cw2 VBPC VSS 30f
cw3 VH VSS 100f
.ends pecarry_bias
