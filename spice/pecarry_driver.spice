* Switch gate driver
.subckt pecarry_driver VDD VSS VH Q QB GP GN size=1 pre=1

* predrive the GP stage from QB
* The predrive is size times pre. Below 1 the widths stop at 0.42 um and the pull-down is
* lengthened instead, which keeps the strong-rise, weak-fall ratio that sets the low crossing of
* GP and GN. A pre above 1 moves the gates earlier without changing the output stage.
xmp1 drivep QB VDD VDD sky130_fd_pr__pfet_01v8 w={max(0.42,1.5*size*pre)} l=0.15 ad={max(0.42,1.5*size*pre)*0.29} as={max(0.42,1.5*size*pre)*0.29} pd={2*(max(0.42,1.5*size*pre)+0.29)} ps={2*(max(0.42,1.5*size*pre)+0.29)} $ fast rise turns the GP pull-down on early
xmn1 drivep QB VSS VSS sky130_fd_pr__nfet_01v8 w={max(0.42,0.42*size*pre)} l={0.15*max(1,1/(size*pre*size*pre))} ad={max(0.42,0.42*size*pre)*0.29} as={max(0.42,0.42*size*pre)*0.29} pd={2*(max(0.42,0.42*size*pre)+0.29)} ps={2*(max(0.42,0.42*size*pre)+0.29)} $ slow fall delays the GP pull-up

* drive GP between VSS and VH
* The pull-up turns on only once its gate is below VH minus a threshold, so the on-going
* gate is well down before the off-going one rises.
xmn2 GP drivep VSS VSS sky130_fd_pr__nfet_01v8 w={2*size} l=0.15 ad={2*size*0.29} as={2*size*0.29} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)} $ fast pull-down of the switch gate
xmp2 GP drivep VH VH sky130_fd_pr__pfet_01v8_lvt w={4*size} l=0.35 ad={4*size*0.29} as={4*size*0.29} pd={2*(4*size+0.29)} ps={2*(4*size+0.29)} $ low threshold settles to VH within 1.5 ns

* predrive the GN stage from Q
xmp3 driven Q VDD VDD sky130_fd_pr__pfet_01v8 w={max(0.42,1.5*size*pre)} l=0.15 ad={max(0.42,1.5*size*pre)*0.29} as={max(0.42,1.5*size*pre)*0.29} pd={2*(max(0.42,1.5*size*pre)+0.29)} ps={2*(max(0.42,1.5*size*pre)+0.29)} $ same as xmp1 for matched edges
xmn3 driven Q VSS VSS sky130_fd_pr__nfet_01v8 w={max(0.42,0.42*size*pre)} l={0.15*max(1,1/(size*pre*size*pre))} ad={max(0.42,0.42*size*pre)*0.29} as={max(0.42,0.42*size*pre)*0.29} pd={2*(max(0.42,0.42*size*pre)+0.29)} ps={2*(max(0.42,0.42*size*pre)+0.29)} $ same as xmn1 for matched edges

* drive GN between VSS and VH
xmn4 GN driven VSS VSS sky130_fd_pr__nfet_01v8 w={2*size} l=0.15 ad={2*size*0.29} as={2*size*0.29} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)} $ same as xmn2
xmp4 GN driven VH VH sky130_fd_pr__pfet_01v8_lvt w={4*size} l=0.35 ad={4*size*0.29} as={4*size*0.29} pd={2*(4*size+0.29)} ps={2*(4*size+0.29)} $ same as xmp2
.ends
