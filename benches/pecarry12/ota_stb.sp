* CS2 and CS3 regulation loop gains

.include spice/pecarry12_dac.spice

* Supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u
rref IREF 0 20meg
cref IREF 0 0.5p

* Core with both loops broken between each OTA output and its cascode gate
xcore VDD 0 IREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ VREG1 GATE1 VREG2 GATE2 VBPC VH X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 pecarry12_core
vprobe1 VREG1 GATE1 dc 0 ac 1
iinj1 0 GATE1 dc 0 ac 0
vprobe2 VREG2 GATE2 dc 0 ac 0
iinj2 0 GATE2 dc 0 ac 0

* Start the operating point near its solution
.nodeset v(IREF)=0.89 v(xcore.VBP1)={vdd-1.0} v(VBPC)={vdd-1.23} v(xcore.TOP1)=0.72 v(xcore.TOP2)={vdd-1.05}
.nodeset v(xcore.TOP3)=0.72 v(xcore.TOP4)={vdd-1.05} v(xcore.DM1)=0.165 v(xcore.DM2)=0.165
.nodeset v(xcore.DM3)=0.165 v(xcore.DM4)=0.165 v(VREG1)=0.72 v(GATE1)=0.72 v(VREG2)=0.73 v(GATE2)=0.73 v(VH)=0.9

* Every trim at its zero code
rt0 T0 0 100
rt1 T1 0 100
rt2 T2 0 100
rt3 T3 0 100
rt4 T4 VDD 100
rt5 T5 0 100
rt6 T6 0 100
rt7 T7 0 100
rt8 T8 0 100
rt9 T9 VDD 100
rt10 T10 0 100
rt11 T11 0 100
rt12 T12 0 100
rt13 T13 0 100
rt14 T14 VDD 100
rt15 T15 0 100
rt16 T16 0 100
rt17 T17 0 100
rt18 T18 0 100
rt19 T19 0 100
rt20 T20 VDD 100

* Drivers and switch pairs at code 4095
xsteer VDD 0 VH Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 OUTP OUTN pecarry12_steer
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
rq10 QS Q10 100
rqb10 QBS QB10 100
rq11 QS Q11 100
rqb11 QBS QB11 100
rp OUTP 0 100
cp OUTP 0 0.5p
rn OUTN 0 100
cn OUTN 0 0.5p
.control
set num_threads=1

* Check both input pairs and tails out of triode
op
let margin_pair_cs2 = @m.xcore.xota1.xinn.msky130_fd_pr__pfet_01v8[vds] - @m.xcore.xota1.xinn.msky130_fd_pr__pfet_01v8[vdsat]
let margin_tail_cs2 = @m.xcore.xota1.xtail.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xota1.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_pair_cs3 = @m.xcore.xota2.xinn.msky130_fd_pr__pfet_01v8[vds] - @m.xcore.xota2.xinn.msky130_fd_pr__pfet_01v8[vdsat]
let margin_tail_cs3 = @m.xcore.xota2.xtail.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xota2.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo pair_margin_cs2_v = $&margin_pair_cs2
echo tail_margin_cs2_v = $&margin_tail_cs2
echo pair_margin_cs3_v = $&margin_pair_cs3
echo tail_margin_cs3_v = $&margin_tail_cs3

* Inject into the CS2 loop, CS3 closed through its idle probe
ac dec 50 1 10g
alter @vprobe1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 50 1 10g
let tv_cs2 = -ac1.v(vreg1)/ac1.v(gate1)
let ti_cs2 = -ac2.i(vprobe1)/(ac2.i(vprobe1)+1)
let t_cs2 = (tv_cs2*ti_cs2-1)/(tv_cs2+ti_cs2+2)
let tdb_cs2 = db(t_cs2)
let tph_cs2 = 180/pi*cph(t_cs2)

* Reference the phase to a positive return ratio at low frequency
* A negative one means positive feedback, which cph reports near +180 deg, so the
* phase is moved down a turn and the margin comes out negative.
if tph_cs2[0] > 90
  let tph_cs2 = tph_cs2 - 360
end
meas ac ugf_cs2_hz when tdb_cs2=0 fall=1
meas ac phase_at_ugf_cs2 find tph_cs2 when tdb_cs2=0 fall=1
let pm_cs2 = 180 + phase_at_ugf_cs2
let dc_gain_cs2 = tdb_cs2[0]
echo phase_margin_cs2_deg = $&pm_cs2
echo loop_gain_cs2_db = $&dc_gain_cs2

* Inject into the CS3 loop, CS2 closed again
alter @iinj1[acmag] = 0
alter @vprobe2[acmag] = 1
ac dec 50 1 10g
alter @vprobe2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 50 1 10g
let tv_cs3 = -ac3.v(vreg2)/ac3.v(gate2)
let ti_cs3 = -ac4.i(vprobe2)/(ac4.i(vprobe2)+1)
let t_cs3 = (tv_cs3*ti_cs3-1)/(tv_cs3+ti_cs3+2)
let tdb_cs3 = db(t_cs3)
let tph_cs3 = 180/pi*cph(t_cs3)
if tph_cs3[0] > 90
  let tph_cs3 = tph_cs3 - 360
end
meas ac ugf_cs3_hz when tdb_cs3=0 fall=1
meas ac phase_at_ugf_cs3 find tph_cs3 when tdb_cs3=0 fall=1
let pm_cs3 = 180 + phase_at_ugf_cs3
let dc_gain_cs3 = tdb_cs3[0]
echo phase_margin_cs3_deg = $&pm_cs3
echo loop_gain_cs3_db = $&dc_gain_cs3

* Take the lower margin for the locked row
* The CS2 figures stay in the second plot, so they are named with it.
let pm = ac2.pm_cs2
if pm_cs3 < ac2.pm_cs2
  let pm = pm_cs3
end
echo phase_margin_deg = $&pm
.endc

.end
