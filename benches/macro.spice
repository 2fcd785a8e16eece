* Pecarry macro in its bench

* Place the macro at trim code 16
xdac VDD VSS IREF CLK DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 TIN0 TIN1 TIN2 TIN3 TIN4 OUTP OUTN pecarry_dac
rt0 TIN0 VSS 100
rt1 TIN1 VSS 100
rt2 TIN2 VSS 100
rt3 TIN3 VSS 100
rt4 TIN4 VDD 100

* Tie the macro's ground to the load ground
* The ripple bench sets the amplitude of this source to move the macro's ground alone.
vss VSS 0 dc 0 sin(0 0 10meg 100n)

* Load the outputs
rp OUTP 0 100
cp OUTP 0 0.5p
rn OUTN 0 100
cn OUTN 0 0.5p

* Start the operating point near its solution
.nodeset v(IREF)=0.89 v(xdac.xcore.VBP1)={vdd-1.0} v(xdac.VBPC)={vdd-1.25} v(xdac.xcore.TOP1)=0.7 v(xdac.xcore.TOP2)={vdd-1.0}
.nodeset v(xdac.xcore.DM1)=0.2 v(xdac.xcore.DM2)=0.2 v(xdac.VREG)=0.72 v(xdac.VH)=0.8
