* Pecarry switch pair of the top bits, well on its own bias

.subckt pecarry_switchw X GP GN OUTP OUTN VW VSS w=1 l=0.35

* Switch pair, well on VW
* VW sits one lvt Vsg below VDD, which meets the bit node at ss_cold_low and rises about 0.9 V above
* it at ff_hot. Cold the pair is then as with its well on the bit node, so the bit node stays near
* 0.78 V under the A2 cascodes and the VH replica. Hot the body effect raises the on switch's
* threshold, so the bit node follows the output about a third less (0.10 V/V against 0.15 on bit 9),
* and the well's capacitance to the substrate hangs on VW instead of on the bit node. Both cut the
* bit-node charge that reaches the output as a dynamic spur. An off switch has its gate at VH, at least
* 0.14 V above its bit node.
xmp OUTP GP X VW sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} $ 6.4 uA per um, as the lower bits
xmn OUTN GN X VW sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} $ matches xmp

* Wire loads
cwx X VSS 5e-15
cww VW VSS {w*3e-15} $ n-well of the pair
cwp GP VSS {3e-15+w*1e-15}
cwn GN VSS {3e-15+w*1e-15}
.ends pecarry_switchw
