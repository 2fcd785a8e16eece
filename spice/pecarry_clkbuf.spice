* Clock buffer
.subckt pecarry_clkbuf VDD VSS CLK CK CKB

* square up the pin clock
xmp1 clka CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small load on the 100 ohm pin
xmn1 clka CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ small load on the 100 ohm pin
xmp2 clkb clka VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout of about three
xmn2 clkb clka VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of about three

* invert twice for CK
xmp3 clkc clkb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the CK output stage
xmn3 clkc clkb VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ narrow, holds the CK rise back to the CKB fall
xmp4 CK clkc VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ten latch clock inputs plus wire
xmn4 CK clkc VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ten latch clock inputs plus wire

* pass and invert once for CKB
* The always-on transmission gate stands in for the extra inverter of the CK path, so CK and CKB
* leave from the same node with matched delay.
xmn5 clkd VDD clkb VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ delay matched to xmp3/xmn3
xmp5 clkd VSS clkb VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ delay matched to xmp3/xmn3
xmp6 CKB clkd VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as the CK output stage
xmn6 CKB clkd VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wider, makes up for the slow pass gate

* pull the CK and CKB crossings together
xmp7 CKB CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, only trims the crossing
xmn7 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, only trims the crossing
xmp8 CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, only trims the crossing
xmn8 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, only trims the crossing
.ends
