* CS2 regulation loop gain

.include spice/pecarry_dac.spice

* Supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u
rref IREF 0 20meg
cref IREF 0 0.5p

* CS2 generator, loop broken between the OTA output and the M2c gate
xcore VDD 0 IREF T0 T1 T2 T3 T4 VREG GATE VBPC VH X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 pecarry_core
vprobe VREG GATE dc 0 ac 1
iinj 0 GATE dc 0 ac 0

* Start the operating point near its solution
.nodeset v(IREF)=0.89 v(xcore.VBP1)={vdd-1.0} v(VBPC)={vdd-1.25} v(xcore.TOP1)=0.7 v(xcore.TOP2)={vdd-1.0}
.nodeset v(xcore.DM1)=0.2 v(xcore.DM2)=0.2 v(VREG)=0.72 v(GATE)=0.72 v(VH)=0.8

* Trim code 16
rt0 T0 0 100
rt1 T1 0 100
rt2 T2 0 100
rt3 T3 0 100
rt4 T4 VDD 100


* Switch pairs at code 1023
xsw0 X0 GP0 GN0 OUTP OUTN 0 pecarry_switch w=0.42
rgp0 GP0 0 100
rgn0 GN0 VH 100
xsw1 X1 GP1 GN1 OUTP OUTN 0 pecarry_switch w=0.42
rgp1 GP1 0 100
rgn1 GN1 VH 100
xsw2 X2 GP2 GN2 OUTP OUTN 0 pecarry_switch w=0.64
rgp2 GP2 0 100
rgn2 GN2 VH 100
xsw3 X3 GP3 GN3 OUTP OUTN 0 pecarry_switch w=1.25
rgp3 GP3 0 100
rgn3 GN3 VH 100
xsw4 X4 GP4 GN4 OUTP OUTN 0 pecarry_switch w=2.5
rgp4 GP4 0 100
rgn4 GN4 VH 100
xsw5 X5 GP5 GN5 OUTP OUTN 0 pecarry_switch w=5
rgp5 GP5 0 100
rgn5 GN5 VH 100
xsw6 X6 GP6 GN6 OUTP OUTN 0 pecarry_switch w=10
rgp6 GP6 0 100
rgn6 GN6 VH 100
xsw7 X7 GP7 GN7 OUTP OUTN 0 pecarry_switch w=20
rgp7 GP7 0 100
rgn7 GN7 VH 100
xsw8 X8 GP8 GN8 OUTP OUTN 0 pecarry_switch w=40
rgp8 GP8 0 100
rgn8 GN8 VH 100
xsw9 X9 GP9 GN9 OUTP OUTN 0 pecarry_switch w=80
rgp9 GP9 0 100
rgn9 GN9 VH 100
rp OUTP 0 100
cp OUTP 0 0.5p
rn OUTN 0 100
cn OUTN 0 0.5p

* Middlebrook double injection
.control
set num_threads=1
op
let margin_pair = @m.xcore.xota.xinn.msky130_fd_pr__pfet_01v8[vds] - @m.xcore.xota.xinn.msky130_fd_pr__pfet_01v8[vdsat]
let margin_tail = @m.xcore.xota.xtail.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xota.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo pair_margin_v = $&margin_pair
echo tail_margin_v = $&margin_tail
ac dec 50 1 10g
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1 10g
let tv = -ac1.v(vreg)/ac1.v(gate)
let ti = -ac2.i(vprobe)/(ac2.i(vprobe)+1)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)

* Reference the phase to a positive return ratio at low frequency
* A negative one means positive feedback, which cph reports near +180 deg, so the
* phase is moved down a turn and the margin comes out negative.
if tph[0] > 90
  let tph = tph - 360
end
meas ac ugf_hz when tdb=0 fall=1
meas ac phase_at_ugf find tph when tdb=0 fall=1
let pm = 180 + phase_at_ugf
let dc_gain = tdb[0]
echo phase_margin_deg = $&pm
echo loop_gain_db = $&dc_gain
.endc

.end
