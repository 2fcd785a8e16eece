* Pecarry12 bias generator

.subckt pecarry12_bias VDD VSS IREF VBPC VH NREF1 NOTA1 NOTA2

* Input diode, low-voltage cascode
* The resistor lifts the cascode gates about 0.18 V above the mirror gates, so every cascoded sink keeps
* its mirror device out of triode at every corner.
xrin IREF NGATE VSS sky130_fd_pr__res_high_po_0p35 l=17 $ about 18 kohm, 0.18 V at 10 uA
xmn0c NGATE IREF n0 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, weak inversion, small Vgs
xmn0 n0 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long L for mirror accuracy at 10 uA

* A1 reference sink, 32 uA
* The cascode line sink xmn4 draws its current out of the A1 reference through xrpc, so this sink
* carries only the rest.
xmn1 n1 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=28.2 l=4 ad=8.178 as=8.178 pd=56.98 ps=56.98 $ 32 uA less the 3.8 uA of xmn4
xmn1c NREF1 IREF n1 VSS sky130_fd_pr__nfet_01v8_lvt w=28.2 l=0.5 ad=8.178 as=8.178 pd=56.98 ps=56.98 $ same density as xmn0c

* OTA reference sinks, 2 uA each
xmn3 n3 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CM12 OTA tail reference
xmn3c NOTA1 IREF n3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as xmn0c
xmn7 n7 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CM23 OTA tail reference
xmn7c NOTA2 IREF n7 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as xmn0c

* Cascode gate line
* VBPC hangs 0.16 to 0.25 V below VBP1, so the cascode threshold cancels the source threshold and
* every A1, A2 and trim source and cascode stays at least 56 mV out of triode at every corner. A
* diode from VDD tracked neither threshold and left the reference cascodes in triode at ff_hot.
xmn4 VBPC NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ plain sink, because VBPC falls to 0.31 V at ss_cold
xrpc NREF1 VBPC VSS sky130_fd_pr__res_high_po_0p35 l=56 $ about 57 kohm, 0.21 V at 3.8 uA
xcpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ second cascode line capacitor, beside the one over the A1 array

* Off-level replica current, 4 uA in and 8 uA out
xmn5 n5 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica chain current
xmn5c nh IREF n5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as xmn0c
xmph nh nh VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=3 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ deep weak inversion, Vdsat 0.05 V at ss_cold
xmpg vgh nh VDD VDD sky130_fd_pr__pfet_01v8_lvt w=384 l=3 nf=2 ad=55.68 as=111.36 pd=384.58 ps=769.16 $ twice xmph, to charge xcvg quickly at power-up

* Off-level replica chain
* VH sits above the switch replica by the drop across xrh plus the threshold step from the
* standard-Vt replica xmfr to the lvt follower xmf. The step tracks over process and temperature,
* so only the smaller drop across xrh follows the resistor corner.
xmfr vgh vgh vhr vhr sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ standard Vt at the follower density, own p-well like xmf
xrh vhr vxr VSS sky130_fd_pr__res_high_po_0p35 l=19 $ about 21 kohm, 0.10 to 0.17 V
xmrs VSS VSS vxr vxr sky130_fd_pr__pfet_01v8_lvt w=1.28 l=0.35 ad=0.37 as=0.37 pd=3.14 ps=3.14 $ switch replica at the bit current density

* Off-level follower
* The follower runs at 400 uA, twice the 10-bit's, which halves the slope of its droop after a
* full-scale step and keeps the code-0 spread inside a 12-bit LSB. It sits in its own
* p-well over deep n-well, with the well on VH, because with its body on VSS the threshold at ss_cold
* left no room for VH 0.2 V above the bit nodes with xmpg saturated. The gate then couples to VH
* through the whole gate-body capacitance, so the gate line carries 16 pF of its own to VSS. Otherwise
* the VH droop pulls the gate down and leaves a slow tail.
xmf VDD vgh VH VH sky130_fd_pr__nfet_01v8_lvt w=2400 l=0.35 nf=24 ad=348 as=377 pd=2407 ps=2607 $ the 10-bit follower twice, same Vgs at 400 uA
xmn6 n6 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=4 ad=116 as=116 pd=800.6 ps=800.6 $ 400 uA, input density
xmn6c VH IREF n6 VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 ad=116 as=116 pd=800.6 ps=800.6 $ keeps the VH steps off the mirror gates
xcvh1 VH VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 8 pF in two, against the droop of a full-scale step
xcvh2 VH VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 8 pF in two, against the droop of a full-scale step
xcvg1 vgh VSS sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 16 pF in two, several times the gate-body capacitance of xmf
xcvg2 vgh VSS sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 16 pF in two, several times the gate-body capacitance of xmf

* Wire loads
cw1 IREF VSS 20f
cw4 NGATE VSS 20f
cw2 VBPC VSS 30f
cw3 VH VSS 150f

* P-wells of xmf and xmfr to their deep n-well
cwf VH VDD 1000f
cwfr vhr VDD 30f
.ends pecarry12_bias
