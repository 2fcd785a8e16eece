* Pecarry12 full-scale settling

.include spice/pecarry12_dac.spice
.include benches/pecarry12/macro.spice

* Supply and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u
rref IREF 0 20meg
cref IREF 0 0.5p

* Clock, rising at 5 ns and every 10 ns after
vclk CLKS 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 4.8n 10n)
rclk CLKS CLK 100

* Toggle full scale at 25, 35, 45 and 55 ns, then step to 4095 at 65 ns and hold
* Toggle again at 125, 135, 145 and 155 ns, then step to 0 at 165 ns and hold
* The toggles at 100 MS/s make a tail that builds up over back-to-back steps show in each measured
* step. Each hold lasts 60 ns, long enough to give the true final value.
vd DS 0 pwl(0 0 20n 0 20.2n {vdd} 30n {vdd} 30.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0 60n 0 60.2n {vdd}
+ 120n {vdd} 120.2n 0 130n 0 130.2n {vdd} 140n {vdd} 140.2n 0 150n 0 150.2n {vdd} 160n {vdd} 160.2n 0)
rd0 DS DIN0 100
rd1 DS DIN1 100
rd2 DS DIN2 100
rd3 DS DIN3 100
rd4 DS DIN4 100
rd5 DS DIN5 100
rd6 DS DIN6 100
rd7 DS DIN7 100
rd8 DS DIN8 100
rd9 DS DIN9 100
rd10 DS DIN10 100
rd11 DS DIN11 100

* Start every latch at code 0
* Left free, the operating point can put the latches at code 4095, and the step that follows at
* 5 ns leaves the off-level rail VH still recovering when the measured step arrives.
.ic v(xdac.xretime.xlat0.slave)=0 v(xdac.xretime.xlat1.slave)=0 v(xdac.xretime.xlat2.slave)=0 v(xdac.xretime.xlat3.slave)=0 v(xdac.xretime.xlat4.slave)=0 v(xdac.xretime.xlat5.slave)=0 v(xdac.xretime.xlat6.slave)=0 v(xdac.xretime.xlat7.slave)=0 v(xdac.xretime.xlat8.slave)=0 v(xdac.xretime.xlat9.slave)=0 v(xdac.xretime.xlat10.slave)=0 v(xdac.xretime.xlat11.slave)=0
.ic v(xdac.xretime.xlat0.slaveb)={vdd} v(xdac.xretime.xlat1.slaveb)={vdd} v(xdac.xretime.xlat2.slaveb)={vdd} v(xdac.xretime.xlat3.slaveb)={vdd} v(xdac.xretime.xlat4.slaveb)={vdd} v(xdac.xretime.xlat5.slaveb)={vdd} v(xdac.xretime.xlat6.slaveb)={vdd} v(xdac.xretime.xlat7.slaveb)={vdd} v(xdac.xretime.xlat8.slaveb)={vdd} v(xdac.xretime.xlat9.slaveb)={vdd} v(xdac.xretime.xlat10.slaveb)={vdd} v(xdac.xretime.xlat11.slaveb)={vdd}
.ic v(xdac.Q0)=0 v(xdac.Q1)=0 v(xdac.Q2)=0 v(xdac.Q3)=0 v(xdac.Q4)=0 v(xdac.Q5)=0 v(xdac.Q6)=0 v(xdac.Q7)=0 v(xdac.Q8)=0 v(xdac.Q9)=0 v(xdac.Q10)=0 v(xdac.Q11)=0
.ic v(xdac.QB0)={vdd} v(xdac.QB1)={vdd} v(xdac.QB2)={vdd} v(xdac.QB3)={vdd} v(xdac.QB4)={vdd} v(xdac.QB5)={vdd} v(xdac.QB6)={vdd} v(xdac.QB7)={vdd} v(xdac.QB8)={vdd} v(xdac.QB9)={vdd} v(xdac.QB10)={vdd} v(xdac.QB11)={vdd}

.options reltol=1e-4

.control
set num_threads=1
save v(OUTP) v(OUTN) v(CLK) v(VDD)
tran 20p 225n 0 20p
let diff = v(OUTP) - v(OUTN)
let half_vdd = v(VDD)[0]/2

* Find the latching edges at the CLK pin
meas tran edge_rise when v(CLK)=$&half_vdd rise=7
meas tran edge_fall when v(CLK)=$&half_vdd rise=17

* Take each final value over the last nanosecond before the next step
meas tran final_high avg diff from=123.9n to=124.9n
meas tran final_low avg diff from=223.9n to=224.9n

* Find the last point outside 0.5 LSB in each record
* A record still outside the band at its end, or never outside it (a dead output), reads as its
* whole length, so an unsettled step can never pass.
let band = 25e-6
let starts = vector(2)
let starts[0] = edge_rise
let starts[1] = edge_fall
let ends = vector(2)
let ends[0] = 124.9e-9
let ends[1] = 224.9e-9
let finals = vector(2)
let finals[0] = final_high
let finals[1] = final_low
let settle = vector(2)
let points = length(time)
let index = vector(points)
let record = 0
while record < 2
  let start_time = starts[record]
  let end_time = ends[record]
  let error = abs(diff - finals[record])
  let outside = (error gt band) * (time ge start_time) * (time le end_time)
  let last = vecmax(outside * index)
  let after = last + 1
  let settle[record] = (end_time - start_time)*1e9
  if (vecmax(outside) > 0) and (time[after] <= end_time)
    let cross = time[last] + (time[after] - time[last])*(error[last] - band)/(error[last] - error[after])
    let settle[record] = (cross - start_time)*1e9
  end
  let record = record + 1
end

* Report the slower step
let rise = settle[0]
let fall = settle[1]
let worst = vecmax(settle)
echo settle_rise_ns = $&rise
echo settle_fall_ns = $&fall
echo settle_ns = $&worst

* Write the measured rising step for the datasheet
* Columns: time from the latching edge (s), OUTP - OUTN (mV), error from the final value (LSB).
* wrdata of a slice reads past its end under the plot's own scale, so the slice becomes the scale.
let step_first = vecmax((time lt edge_rise) * index)
let step_last = vecmax((time le 124.9e-9) * index)
let step_time = time[step_first,step_last] - edge_rise
let step_mv = diff[step_first,step_last] * 1e3
let step_lsb = (diff[step_first,step_last] - final_high) / 50e-6
setscale step_time
set wr_singlescale
wrdata settling_step.txt step_mv step_lsb
.endc

.end
