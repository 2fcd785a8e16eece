* Pecarry bias generator

.subckt pecarry_bias VDD VSS IREF VBPC VH NREF1 NOTA

* Input diode, low-voltage cascode
* The resistor lifts the cascode gates about 0.18 V above the mirror gates, so every cascoded sink keeps
* its mirror device out of triode at every corner.
xrin IREF NGATE VSS sky130_fd_pr__res_high_po_0p35 l=17 $ about 18 kohm, 0.18 V at 10 uA
xmn0c NGATE IREF n0 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, weak inversion, small Vgs
xmn0 n0 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long L for mirror accuracy at 10 uA

* A1 reference sink, 16 uA
* The cascode line sink xmn4 draws its current out of the A1 reference through xrpc, so this sink
* carries only the rest.
xmn1 n1 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=12.2 l=4 ad=3.54 as=3.54 pd=24.98 ps=24.98 $ 16 uA less the 3.8 uA of xmn4
xmn1c NREF1 IREF n1 VSS sky130_fd_pr__nfet_01v8_lvt w=12.2 l=0.5 ad=3.54 as=3.54 pd=24.98 ps=24.98 $ same density as xmn0c

* OTA reference sink, 2 uA
xmn3 n3 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA reference current
xmn3c NOTA IREF n3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as xmn0c

* Cascode gate line
* VBPC hangs 0.16 to 0.25 V below VBP1, so the cascode threshold cancels the source threshold and
* every A1, A2 and trim source and cascode stays at least 56 mV out of triode at every corner. A
* diode from VDD tracked neither threshold and left the reference cascodes in triode at ff_hot.
xmn4 VBPC NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ plain sink, because VBPC falls to 0.31 V at ss_cold
xrpc NREF1 VBPC VSS sky130_fd_pr__res_high_po_0p35 l=56 $ about 57 kohm, 0.21 V at 3.8 uA
xcpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ second cascode line capacitor, beside the one over the A1 array

* Off-level replica current, 4 uA
xmn5 n5 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica chain current
xmn5c nh IREF n5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as xmn0c
xmph nh nh VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, small Vdsat for the ss_cold headroom
xmpg vgh nh VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of xmph

* Off-level replica chain
xmfr vgh vgh vhr VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower replica at the follower density
xrh vhr vxr VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 90 kohm, 0.36 V at 4 uA keeps the off switches 0.34 V off at ff_hot
xmrs VSS VSS vxr vxr sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ switch replica at the bit current density

* Off-level follower
* The follower runs at 200 uA so that VH recovers from a full-scale step with a time constant near
* 1.3 ns. The gate line carries its own capacitor to VSS, so the VH droop does not pull it down through
* the follower's gate-source capacitance and leave a slow tail.
xmf VDD vgh VH VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58 $ replica density at 200 uA
xmn6 n6 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58 $ 200 uA, input density
xmn6c VH IREF n6 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ keeps the VH steps off the mirror gates
xcvh VH VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF against the droop of a full-scale step
xcvg vgh VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, holds vgh against the follower gate coupling

* Wire loads
cw1 IREF VSS 20f
cw4 NGATE VSS 20f
cw2 VBPC VSS 30f
cw3 VH VSS 100f
.ends pecarry_bias
