* Pecarry bit switch pair

.subckt pecarry_switch X GP GN OUTP OUTN VSS w=1

* Switch pair, well on the bit node
* An on switch, gate at VSS, is saturated at tt and ss but runs inside triode at ff_hot, by 136 mV
* for bit 0, while the cascode above it still sets the current. An off switch has its gate at VH, at
* least 0.14 V above its bit node. Bits 0 to 5 of the 10-bit use this pair; bits 6 to 9, whose bit
* nodes hold the most capacitance, use pecarry_switchw.
xmp OUTP GP X X sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} $ 6.4 uA per um
xmn OUTN GN X X sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} $ matches xmp

* Wire loads, n-well of the pair on X
cwx X VSS {5e-15+w*3e-15}
cwp GP VSS {3e-15+w*1e-15}
cwn GN VSS {3e-15+w*1e-15}
.ends pecarry_switch
