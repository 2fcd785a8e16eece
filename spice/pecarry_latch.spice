* Retiming latch
.subckt pecarry_latch VDD VSS D CK CKB Q QB size=1

* buffer and delay the data input
* Three inverters of long length add hold margin, because D changes on the same CLK edge
* that closes the slave.
xmp1 data1 D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage for hold margin
xmn1 data1 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage for hold margin
xmp2 data2 data1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage for hold margin
xmn2 data2 data1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage for hold margin
xmp3 datab data2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage for hold margin
xmn3 datab data2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage for hold margin

* sample into the master while CK is low
xmn4 master CKB datab VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master node is small
xmp4 master CK datab VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, master node is small
xmp5 masterb master VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the keeper and driveb
xmn5 masterb master VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the keeper and driveb

* buffer both master nodes for the slave
* Each slave node has an inverter of its own with no other load, so that Q rises and falls with
* the same delay. Fed from masterb and from the keeper, Q fell 13 ps later than it rose at
* ss_cold_low. The slave side and the outputs scale with size, for the heavier driver inputs of
* the top bits.
xmp18 drive master VDD VDD sky130_fd_pr__pfet_01v8 w={2*size} l=0.15 ad={2*size*0.29} as={2*size*0.29} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)} $ same as xmp5
xmn18 drive master VSS VSS sky130_fd_pr__nfet_01v8 w={1*size} l=0.15 ad={1*size*0.29} as={1*size*0.29} pd={2*(1*size+0.29)} ps={2*(1*size+0.29)} $ same as xmn5
xmp19 driveb masterb VDD VDD sky130_fd_pr__pfet_01v8 w={2*size} l=0.15 ad={2*size*0.29} as={2*size*0.29} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)} $ same as xmp18
xmn19 driveb masterb VSS VSS sky130_fd_pr__nfet_01v8 w={1*size} l=0.15 ad={1*size*0.29} as={1*size*0.29} pd={2*(1*size+0.29)} ps={2*(1*size+0.29)} $ same as xmn18

* hold the master while CK is high
xmp6 mkeep1 masterb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, twice the inverter width
xmp7 master CKB mkeep1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, twice the inverter width
xmn6 mkeep2 masterb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice the inverter width
xmn7 master CK mkeep2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice the inverter width

* pass both master nodes to the slave while CK is high
xmn8 slave CK drive VSS sky130_fd_pr__nfet_01v8 w={1.5*size} l=0.15 ad={1.5*size*0.29} as={1.5*size*0.29} pd={2*(1.5*size+0.29)} ps={2*(1.5*size+0.29)} $ overdrives the slave node quickly
xmp8 slave CKB drive VDD sky130_fd_pr__pfet_01v8 w={3*size} l=0.15 ad={3*size*0.29} as={3*size*0.29} pd={2*(3*size+0.29)} ps={2*(3*size+0.29)} $ overdrives the slave node quickly
xmn9 slaveb CK driveb VSS sky130_fd_pr__nfet_01v8 w={1.5*size} l=0.15 ad={1.5*size*0.29} as={1.5*size*0.29} pd={2*(1.5*size+0.29)} ps={2*(1.5*size+0.29)} $ same as xmn8 for matched edges
xmp9 slaveb CKB driveb VDD sky130_fd_pr__pfet_01v8 w={3*size} l=0.15 ad={3*size*0.29} as={3*size*0.29} pd={2*(3*size+0.29)} ps={2*(3*size+0.29)} $ same as xmp8 for matched edges

* hold the slave while CK is low
xmp10 skeep1 slave VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the level
xmp11 slaveb CK skeep1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the level
xmn10 skeep2 slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the level
xmn11 slaveb CKB skeep2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the level
xmp12 skeep3 slaveb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the level
xmp13 slave CK skeep3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the level
xmn12 skeep4 slaveb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the level
xmn13 slave CKB skeep4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the level

* drive Q and QB from matched inverters
xmp14 Q slaveb VDD VDD sky130_fd_pr__pfet_01v8 w={4*size} l=0.15 ad={4*size*0.29} as={4*size*0.29} pd={2*(4*size+0.29)} ps={2*(4*size+0.29)} $ drives the bit 9 driver input
xmn14 Q slaveb VSS VSS sky130_fd_pr__nfet_01v8 w={2*size} l=0.15 ad={2*size*0.29} as={2*size*0.29} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)} $ drives the bit 9 driver input
xmp15 QB slave VDD VDD sky130_fd_pr__pfet_01v8 w={4*size} l=0.15 ad={4*size*0.29} as={4*size*0.29} pd={2*(4*size+0.29)} ps={2*(4*size+0.29)} $ same as xmp14 for matched edges
xmn15 QB slave VSS VSS sky130_fd_pr__nfet_01v8 w={2*size} l=0.15 ad={2*size*0.29} as={2*size*0.29} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)} $ same as xmn14 for matched edges

* tie the Q and QB crossings together
xmp16 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w={1.4*size} l=0.15 ad={1.4*size*0.29} as={1.4*size*0.29} pd={2*(1.4*size+0.29)} ps={2*(1.4*size+0.29)} $ a third of the output stage
xmn16 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w={0.7*size} l=0.15 ad={0.7*size*0.29} as={0.7*size*0.29} pd={2*(0.7*size+0.29)} ps={2*(0.7*size+0.29)} $ a third of the output stage
xmp17 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w={1.4*size} l=0.15 ad={1.4*size*0.29} as={1.4*size*0.29} pd={2*(1.4*size+0.29)} ps={2*(1.4*size+0.29)} $ a third of the output stage
xmn17 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w={0.7*size} l=0.15 ad={0.7*size*0.29} as={0.7*size*0.29} pd={2*(0.7*size+0.29)} ps={2*(0.7*size+0.29)} $ a third of the output stage
.ends
