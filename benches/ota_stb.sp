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

* Drivers and switch pairs at code 1023
xsteer VDD 0 VH Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 OUTP OUTN pecarry_steer
vq QS 0 {vdd}
vqb QBS 0 0
rq0 QS Q0 100
rqb0 QBS QB0 100
rq1 QS Q1 100
rqb1 QBS QB1 100
rq2 QS Q2 100
rqb2 QBS QB2 100
rq3 QS Q3 100
rqb3 QBS QB3 100
rq4 QS Q4 100
rqb4 QBS QB4 100
rq5 QS Q5 100
rqb5 QBS QB5 100
rq6 QS Q6 100
rqb6 QBS QB6 100
rq7 QS Q7 100
rqb7 QBS QB7 100
rq8 QS Q8 100
rqb8 QBS QB8 100
rq9 QS Q9 100
rqb9 QBS QB9 100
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
