* Pecarry12 macro in its bench

* Place the macro with every trim at its zero code
* TS, T9 and T10 sit at code 16 (T4, T9, T14 high) and T11 at code 32 (T20 high).
xdac VDD VSS IREF CLK DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11
+ TIN0 TIN1 TIN2 TIN3 TIN4 TIN5 TIN6 TIN7 TIN8 TIN9 TIN10 TIN11 TIN12 TIN13 TIN14 TIN15 TIN16 TIN17 TIN18 TIN19 TIN20
+ OUTP OUTN pecarry12_dac
rt0 TIN0 VSS 100
rt1 TIN1 VSS 100
rt2 TIN2 VSS 100
rt3 TIN3 VSS 100
rt4 TIN4 VDD 100
rt5 TIN5 VSS 100
rt6 TIN6 VSS 100
rt7 TIN7 VSS 100
rt8 TIN8 VSS 100
rt9 TIN9 VDD 100
rt10 TIN10 VSS 100
rt11 TIN11 VSS 100
rt12 TIN12 VSS 100
rt13 TIN13 VSS 100
rt14 TIN14 VDD 100
rt15 TIN15 VSS 100
rt16 TIN16 VSS 100
rt17 TIN17 VSS 100
rt18 TIN18 VSS 100
rt19 TIN19 VSS 100
rt20 TIN20 VDD 100

* Tie the macro's ground to the load ground
* The ripple bench sets the amplitude of this source to move the macro's ground alone.
vss VSS 0 dc 0 sin(0 0 10meg 100n)

* Load the outputs
rp OUTP 0 100
cp OUTP 0 0.5p
rn OUTN 0 100
cn OUTN 0 0.5p

* Start the operating point near its solution
.nodeset v(IREF)=0.89 v(xdac.xcore.VBP1)={vdd-1.0} v(xdac.VBPC)={vdd-1.23} v(xdac.xcore.TOP1)=0.72 v(xdac.xcore.TOP2)={vdd-1.05}
.nodeset v(xdac.xcore.TOP3)=0.72 v(xdac.xcore.TOP4)={vdd-1.05} v(xdac.xcore.DM1)=0.165 v(xdac.xcore.DM2)=0.165
.nodeset v(xdac.xcore.DM3)=0.165 v(xdac.xcore.DM4)=0.165 v(xdac.VREG1)=0.72 v(xdac.VREG2)=0.73 v(xdac.VH)=0.9
.nodeset v(xdac.X0)=0.45 v(xdac.X1)=0.45 v(xdac.X2)=0.45 v(xdac.X3)=0.45 v(xdac.X4)=0.7 v(xdac.X5)=0.7 v(xdac.X6)=0.7 v(xdac.X7)=0.7 v(xdac.X8)=0.7 v(xdac.X9)=0.7 v(xdac.X10)=0.7 v(xdac.X11)=0.7
