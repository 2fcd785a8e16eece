* Pecarry bit switch pair

.subckt pecarry_switch X GP GN OUTP OUTN VSS w=1 l=0.35

* Switch pair, well on the bit node
* An on switch, gate at VSS, is saturated at tt and ss. At the default length of 0.35 um it runs
* inside triode at ff_hot, by 16 mV for bits 6 to 9 and by 136 mV for bit 0, while the cascode
* above it still sets the current. An off switch has its gate at VH, at least 0.14 V above its bit
* node.
* The bit node follows the output through the on switch, so its charge reaches the output as a
* dynamic spur. Bits 6 to 9 are longer to raise the threshold, which saturates them at ff_hot, but
* every 10 nm also lifts their bit nodes by about 10 mV at ss_cold_low.
xmp OUTP GP X X sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} $ 6.4 uA per um
xmn OUTN GN X X sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} $ matches xmp

* Wire loads, n-well of the pair on X
cwx X VSS {5e-15+w*3e-15}
cwp GP VSS {3e-15+w*1e-15}
cwn GN VSS {3e-15+w*1e-15}
.ends pecarry_switch
