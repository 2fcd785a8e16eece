* Pecarry12 power-up

.include spice/pecarry12_dac.spice
.include benches/pecarry12/macro.spice

* Run settings
* start_level is 0 for the power-up run, where supply, reference and data rise from 0 V over 1 us,
* and 1 for the held run, where they sit at their final values from its operating point.
.param start_level=0 clock_delay=1.0049u clock_count=4

* Supply and reference
vdd VDD 0 pwl(0 {start_level*vdd} 1u {vdd})
iref VDD IREF pwl(0 {start_level*10u} 1u 10u)
rref IREF 0 20meg
cref IREF 0 0.5p

* Clock, a burst of clock_count rising edges from clock_delay
* In the power-up run the burst ends at 1.04 us and the record runs 15 us past it, so that a
* settling time beyond the 10 us limit is still measured rather than clipped to the record.
vclk CLKS 0 pulse(0 {vdd} {clock_delay} 0.2n 0.2n 4.8n 10n {clock_count})
rclk CLKS CLK 100

* Code 4095, rising with the supply
vdata DS 0 pwl(0 {start_level*vdd} 1u {vdd})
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

.options reltol=1e-4

.control
set num_threads=1
save v(OUTP) v(OUTN) v(xdac.xcore.VBP1) v(xdac.xcore.TOP2) v(xdac.xcore.TOP4) v(xdac.VBPC)
save v(xdac.VREG1) v(xdac.VREG2) v(xdac.VH)

* Power up from 0 V
* No uic here, because uic starts the nodeset nodes at their nodeset values. The operating point
* with every source at 0 V puts every node at 0 V instead.
tran 20p 16.05u 0 2n
set startup_plot = $curplot
let startup_time = time
let startup_diff = v(OUTP) - v(OUTN)

* Check that the saved nodes start at 0 V
let start_nodes = vector(9)
let start_nodes[0] = v(OUTP)[0]
let start_nodes[1] = v(OUTN)[0]
let start_nodes[2] = v(xdac.xcore.VBP1)[0]
let start_nodes[3] = v(xdac.xcore.TOP2)[0]
let start_nodes[4] = v(xdac.xcore.TOP4)[0]
let start_nodes[5] = v(xdac.VBPC)[0]
let start_nodes[6] = v(xdac.VREG1)[0]
let start_nodes[7] = v(xdac.VREG2)[0]
let start_nodes[8] = v(xdac.VH)[0]
let start_worst = vecmax(abs(start_nodes))

* Hold the sources and rerun from the operating point
* The latches leave the operating point at code 0, so a short burst loads code 4095 and the clock
* then stops, as in the power-up run. The final value is read at 5 us, long after the load.
alterparam start_level=1
alterparam clock_delay=4.9n
alterparam clock_count=4
reset
tran 20p 5u 0 2n
let diff = v(OUTP) - v(OUTN)
meas tran held_early find diff at=4u
meas tran held_final find diff at=5u
let final = held_final
let drift = abs(held_final - held_early)

* Find the last start-up point outside 0.5 LSB of the final value
let band = 25e-6
let ramp_end = 1e-6
let startup_time = {$startup_plot}.startup_time
let error = abs({$startup_plot}.startup_diff - final)
let points = length(error)
let point_index = vector(points)
let last_outside = vecmax((error gt band)*point_index)
let record_us = (startup_time[points-1] - ramp_end)*1e6

* Interpolate the band entry after that point
* A record that ends outside the band, a start away from 0 V or a held run that still drifts
* reports the whole record, so none of them can pass as settled.
let start_worst = {$startup_plot}.start_worst
if (last_outside ge points - 1) or (drift gt 1.25e-6) or (start_worst gt 1e-3)
  let settle_us = record_us
else
  let time_out = startup_time[last_outside]
  let time_in = startup_time[last_outside + 1]
  let error_out = error[last_outside]
  let error_in = error[last_outside + 1]
  let settle_us = (time_out + (time_in - time_out)*(error_out - band)/(error_out - error_in) - ramp_end)*1e6
end
if settle_us lt 0
  let settle_us = 0
end
if start_worst gt 1e-3
  let start_mv = start_worst*1e3
  echo power-up run starts $&start_mv mV away from 0 V
end

* Report the held full scale, or 0 when it drifts
let final_ua = final/100*1e6
if drift gt 1.25e-6
  let drift_uv = drift*1e6
  echo held run still moves $&drift_uv uV in its last microsecond
  let final_ua = 0
end
echo final_ua = $&final_ua
echo settle_us = $&settle_us
.endc

.end
