* Pecarry12 DAC top level

.subckt pecarry12_core VDD VSS IREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 VREG1 GATE1 VREG2 GATE2 VBPC VH X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11

* Bias and CS1 core
xbias VDD VSS IREF VBPC VH VBP1 NOTA1 NOTA2 pecarry12_bias
xlsb VDD VSS VBP1 VBPC TOP1 DM1 DM2 GATE1 TOP2 X0 X1 X2 X3 pecarry12_lsb

* CS2 generator and middle array
* Each OTA output and its cascode gate are separate ports so that each loop can be broken for its
* stability bench. The top level joins them.
xota1 VDD VSS NOTA1 DM1 DM2 VREG1 pecarry_ota
xmid VDD VSS TOP2 VBPC TOP3 DM3 DM4 GATE2 TOP4 X4 X5 X6 X7 pecarry12_mid

* CS3 generator and MSB array
xota2 VDD VSS NOTA2 DM3 DM4 VREG2 pecarry_ota
xmsb VDD VSS TOP4 VBPC X8 X9 X10 X11 S9 S10 S11 pecarry12_msb

* Trims of the CS3 scale and of bits 9 to 11
xtrim VDD VSS VBP1 VBPC IREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 TOP3 S9 S10 S11 pecarry12_trim

* Wire loads between the blocks
cwtop1 TOP1 VSS 10f
cwdm1 DM1 VSS 10f
cwdm2 DM2 VSS 10f
cwgate1 GATE1 VSS 10f
cwtop2 TOP2 VSS 40f
cwtop3 TOP3 VSS 20f
cwdm3 DM3 VSS 10f
cwdm4 DM4 VSS 10f
cwgate2 GATE2 VSS 10f
cwtop4 TOP4 VSS 20f
cwvbp1 VBP1 VSS 20f
cwvbpc VBPC VSS 40f
.ends pecarry12_core

.subckt pecarry12_retime VDD VSS CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11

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
xlat8 VDD VSS D8 CK CKB Q8 QB8 pecarry_latch
xlat9 VDD VSS D9 CK CKB Q9 QB9 pecarry_latch
xlat10 VDD VSS D10 CK CKB Q10 QB10 pecarry_latch size=1.4 $ bit 10 driver input at the delay of bits 0 to 9
xlat11 VDD VSS D11 CK CKB Q11 QB11 pecarry_latch size=1.9 $ bit 11 driver input at the delay of bits 0 to 9

* Wire loads
cwck CK VSS 48f
cwckb CKB VSS 48f
.ends pecarry12_retime

.subckt pecarry12_steer VDD VSS VH Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 OUTP OUTN

* Each slice is the 10-bit slice of the same bit current, so bit n here takes the driver and switch of
* the 10-bit bit n - 2. Bits 0 and 1 take the smallest slice.

* Bit 0
xdrv0 VDD VSS VH Q0 QB0 GP0 GN0 pecarry_driver size=1 pre=2.2 $ 57 ps lead at tt in the 10-bit
xsw0 X0 GP0 GN0 OUTP OUTN VSS pecarry_switch w=0.42

* Bit 1
xdrv1 VDD VSS VH Q1 QB1 GP1 GN1 pecarry_driver size=1 pre=2.2 $ 57 ps lead at tt in the 10-bit
xsw1 X1 GP1 GN1 OUTP OUTN VSS pecarry_switch w=0.42

* Bit 2
xdrv2 VDD VSS VH Q2 QB2 GP2 GN2 pecarry_driver size=1 pre=2.2 $ 57 ps lead at tt in the 10-bit
xsw2 X2 GP2 GN2 OUTP OUTN VSS pecarry_switch w=0.42

* Bit 3
xdrv3 VDD VSS VH Q3 QB3 GP3 GN3 pecarry_driver size=1 pre=1.6 $ 47 ps lead at tt in the 10-bit
xsw3 X3 GP3 GN3 OUTP OUTN VSS pecarry_switch w=0.42

* Bit 4
xdrv4 VDD VSS VH Q4 QB4 GP4 GN4 pecarry_driver size=1 pre=1.35 $ 38 ps lead at tt in the 10-bit
xsw4 X4 GP4 GN4 OUTP OUTN VSS pecarry_switch w=0.64

* Bit 5
xdrv5 VDD VSS VH Q5 QB5 GP5 GN5 pecarry_driver size=1 pre=1.4 $ 38 ps lead at tt in the 10-bit
xsw5 X5 GP5 GN5 OUTP OUTN VSS pecarry_switch w=1.25

* Bit 6
xdrv6 VDD VSS VH Q6 QB6 GP6 GN6 pecarry_driver size=1 pre=1.45 $ 38 ps lead at tt in the 10-bit
xsw6 X6 GP6 GN6 OUTP OUTN VSS pecarry_switch w=2.5

* Bit 7
xdrv7 VDD VSS VH Q7 QB7 GP7 GN7 pecarry_driver size=0.6 pre=1.5 $ 21 ps lead at tt in the 10-bit
xsw7 X7 GP7 GN7 OUTP OUTN VSS pecarry_switch w=5

* Bit 8
xdrv8 VDD VSS VH Q8 QB8 GP8 GN8 pecarry_driver size=0.9 pre=1.45 $ 13 ps lead at tt in the 10-bit
xsw8 X8 GP8 GN8 OUTP OUTN VSS pecarry_switch w=10

* Bit 9
xdrv9 VDD VSS VH Q9 QB9 GP9 GN9 pecarry_driver size=1.8 pre=1.25 $ 9 ps lead at tt in the 10-bit
xsw9 X9 GP9 GN9 OUTP OUTN VSS pecarry_switch w=20

* Bit 10
xdrv10 VDD VSS VH Q10 QB10 GP10 GN10 pecarry_driver size=4
xsw10 X10 GP10 GN10 OUTP OUTN VSS pecarry_switch w=40

* Bit 11
xdrv11 VDD VSS VH Q11 QB11 GP11 GN11 pecarry_driver size=8
xsw11 X11 GP11 GN11 OUTP OUTN VSS pecarry_switch w=80
.ends pecarry12_steer

.subckt pecarry12_dac VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 OUTP OUTN

* Analog core
xcore VDD VSS IREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 VREG1 VREG1 VREG2 VREG2 VBPC VH X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 pecarry12_core

* Retiming and switches
xretime VDD VSS CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 pecarry12_retime
xsteer VDD VSS VH Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 OUTP OUTN pecarry12_steer

* Wire loads
cwop OUTP VSS 70f
cwon OUTN VSS 70f
.ends pecarry12_dac
