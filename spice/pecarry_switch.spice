* Pecarry bit switch pair

.subckt pecarry_switch X GP GN OUTP OUTN VSS w=1

* Switch pair, well on the bit node
xmp OUTP GP X X sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} $ 6.4 uA per um, saturated with its gate at VSS
xmn OUTN GN X X sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} $ matches xmp

* Wire loads, n-well of the pair on X
cwx X VSS {5e-15+w*3e-15}
cwp GP VSS {3e-15+w*1e-15}
cwn GN VSS {3e-15+w*1e-15}
.ends pecarry_switch
