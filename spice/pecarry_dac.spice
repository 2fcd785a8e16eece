* Pecarry DAC top level

.subckt pecarry_core VDD VSS IREF T0 T1 T2 T3 T4 VREG GATE VBPC VH X0 X1 X2 X3 X4 X5 X6 X7 X8 X9

* Bias and CS1 core
xbias VDD VSS IREF VBPC VH VBP1 NOTA pecarry_bias
xlsb VDD VSS VBP1 VBPC TOP1 DM1 DM2 GATE TOP2 X0 X1 X2 X3 X4 pecarry_lsb
xtrim VDD VSS VBP1 VBPC T0 T1 T2 T3 T4 TOP1 pecarry_trim

* CS2 generator and MSB array
* The OTA output and the M2c gate are separate ports so that the loop can be broken
* for its stability bench. The top level joins them.
xota VDD VSS NOTA DM1 DM2 VREG pecarry_ota
xmsb VDD VSS TOP2 VBPC X5 X6 X7 X8 X9 pecarry_msb

* Wire loads from the LSB core's edge
cwx0 X0 VSS 10f
cwx1 X1 VSS 10f
cwx2 X2 VSS 10f
cwx3 X3 VSS 10f
cwx4 X4 VSS 10f
cwtop1 TOP1 VSS 10f
cwdm1 DM1 VSS 10f
cwdm2 DM2 VSS 10f
cwgate GATE VSS 10f
cwtop2 TOP2 VSS 20f
cwvbp1 VBP1 VSS 10f
cwvbpc VBPC VSS 20f
.ends pecarry_core

.subckt pecarry_retime VDD VSS CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9

* Clock
xclk VDD VSS CLK CK CKB pecarry_clkbuf

* Latches
xlat0 VDD VSS D0 CK CKB Q0 QB0 pecarry_latch
xlat1 VDD VSS D1 CK CKB Q1 QB1 pecarry_latch
xlat2 VDD VSS D2 CK CKB Q2 QB2 pecarry_latch
xlat3 VDD VSS D3 CK CKB Q3 QB3 pecarry_latch
xlat4 VDD VSS D4 CK CKB Q4 QB4 pecarry_latch
xlat5 VDD VSS D5 CK CKB Q5 QB5 pecarry_latch
xlat6 VDD VSS D6 CK CKB Q6 QB6 pecarry_latch
xlat7 VDD VSS D7 CK CKB Q7 QB7 pecarry_latch
xlat8 VDD VSS D8 CK CKB Q8 QB8 pecarry_latch size=1.4 $ bit 8 driver input at the delay of bits 0 to 7
xlat9 VDD VSS D9 CK CKB Q9 QB9 pecarry_latch size=1.9 $ bit 9 driver input at the delay of bits 0 to 7

* Wire loads
cwck CK VSS 40f
cwckb CKB VSS 40f
.ends pecarry_retime

.subckt pecarry_steer VDD VSS VH Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 OUTP OUTN

* Bits 0 to 7 cross their switch gates ahead of bit 9, by the lead beside each driver (at tt, set
* by pre). Their bit nodes recover more slowly after the hand-over, so their currents lag the gates
* by that much more, and all ten currents then reach the outputs together. Bits 0 to 4 run at size 1
* to keep their predrives short. Bits 6 to 9 have their switch wells on VW, so that their bit nodes
* follow the outputs less at ff_hot.

* Bit 0
xdrv0 VDD VSS VH Q0 QB0 GP0 GN0 pecarry_driver size=1 pre=2.2 $ 57 ps lead
xsw0 X0 GP0 GN0 OUTP OUTN VSS pecarry_switch w=0.42

* Bit 1
xdrv1 VDD VSS VH Q1 QB1 GP1 GN1 pecarry_driver size=1 pre=1.6 $ 47 ps lead
xsw1 X1 GP1 GN1 OUTP OUTN VSS pecarry_switch w=0.42

* Bit 2
xdrv2 VDD VSS VH Q2 QB2 GP2 GN2 pecarry_driver size=1 pre=1.35 $ 38 ps lead
xsw2 X2 GP2 GN2 OUTP OUTN VSS pecarry_switch w=0.64

* Bit 3
xdrv3 VDD VSS VH Q3 QB3 GP3 GN3 pecarry_driver size=1 pre=1.4 $ 38 ps lead
xsw3 X3 GP3 GN3 OUTP OUTN VSS pecarry_switch w=1.25

* Bit 4
xdrv4 VDD VSS VH Q4 QB4 GP4 GN4 pecarry_driver size=1 pre=1.45 $ 38 ps lead
xsw4 X4 GP4 GN4 OUTP OUTN VSS pecarry_switch w=2.5

* Bit 5
xdrv5 VDD VSS VH Q5 QB5 GP5 GN5 pecarry_driver size=0.6 pre=1.5 $ 21 ps lead
xsw5 X5 GP5 GN5 OUTP OUTN VSS pecarry_switch w=5

* Bit 6
xdrv6 VDD VSS VH Q6 QB6 GP6 GN6 pecarry_driver size=0.9 pre=1.45 $ 13 ps lead
xsw6 X6 GP6 GN6 OUTP OUTN VW VSS pecarry_switchw w=10

* Bit 7
xdrv7 VDD VSS VH Q7 QB7 GP7 GN7 pecarry_driver size=1.8 pre=1.25 $ 9 ps lead
xsw7 X7 GP7 GN7 OUTP OUTN VW VSS pecarry_switchw w=20

* Bit 8
xdrv8 VDD VSS VH Q8 QB8 GP8 GN8 pecarry_driver size=4
xsw8 X8 GP8 GN8 OUTP OUTN VW VSS pecarry_switchw w=40

* Bit 9
xdrv9 VDD VSS VH Q9 QB9 GP9 GN9 pecarry_driver size=8
xsw9 X9 GP9 GN9 OUTP OUTN VW VSS pecarry_switchw w=80

* Well bias of bits 6 to 9
* VW is one lvt Vsg below VDD at about 4 uA: 0.77 V at ss_cold_low, where it meets the bit nodes, and
* 1.43 V at ff_hot, about 0.9 V above them. No DC current flows into the wells, but at 1 uA the diode
* was too weak: the function bench at ss_cold read 0.28 LSB of memory, against 0.017 LSB at 4 uA.
xdw VW VW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, so that 4 uA sits near threshold
xrw VW VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=35 $ about 200 kohm, 3.5 to 8 uA over the corners
xcvw VW VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF to VSS, so that VW does not ride on VDD at the ripple bench's 10 MHz
.ends pecarry_steer

.subckt pecarry_dac VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 T0 T1 T2 T3 T4 OUTP OUTN

* Analog core
xcore VDD VSS IREF T0 T1 T2 T3 T4 VREG VREG VBPC VH X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 pecarry_core

* Retiming and switches
xretime VDD VSS CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 pecarry_retime
xsteer VDD VSS VH Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 OUTP OUTN pecarry_steer

* Wire loads
cwop OUTP VSS 60f
cwon OUTN VSS 60f
.ends pecarry_dac
