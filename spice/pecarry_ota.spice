* CM12 equalising amplifier

.subckt pecarry_ota VDD VSS NBIAS INP INN OUT

* Mirror NBIAS into the tail
xbias NBIAS NBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt keeps NBIAS near 0.89 V at ss for the cascoded sink
xtail TAIL NBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 4x the diode for 8 uA, wide so vdsat is 80 mV at ss

* Compare D1 with D2
* Keep the pair at standard Vt so OUT can reach VREG with the output device saturated.
* Tie each n-well to TAIL to avoid body effect, because the tail device has only about 0.2 V at ss -40 C 1.62 V.
xinp MIRROR INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for low Vsg, 40 um^2 for matching
xinn OUT INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xinp

* Load the pair with a mirror
xloadin MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Vgs near VREG, so the pair sees equal drains and the systematic offset stays small
xloadout OUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xloadin

* Compensate the output
xcc OUT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF, swamps the ripple that M2c couples in from TOP2

.ends pecarry_ota
