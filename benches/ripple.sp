* Pecarry supply ripple at full scale

.include spice/pecarry_dac.spice
.include benches/macro.spice

.option reltol=1e-4

* Ripple the supply by 50 mV peak-to-peak at 10 MHz from 100 ns
* The second run holds VDD and moves the macro's ground against the load ground instead.
vdd SUPPLY 0 {vdd}
vripple VDD SUPPLY sin(0 25m 10meg 100n)

* Feed the reference
iref VDD IREF 10u
rref IREF VSS 20meg
cref IREF VSS 0.5p

* Clock rising at 5, 15 and 25 ns, then held low
vclk CLKS 0 pwl(0 0 4.9n 0 5.1n {vdd} 9.9n {vdd} 10.1n 0 14.9n 0 15.1n {vdd} 19.9n {vdd} 20.1n 0 24.9n 0 25.1n {vdd} 29.9n {vdd} 30.1n 0)
rclk CLKS CLK 100

* Hold code 1023 from the start
vdata DS 0 {vdd}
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

.control
set num_threads=1
save v(OUTP) v(OUTN) v(VDD) v(VSS) v(xdac.xcore.VBP1) v(xdac.VBPC) v(xdac.xcore.TOP2) v(xdac.VH) v(xdac.X9)

* Ripple on VDD
tran 50p 400n 0 0.5n
let diff = v(OUTP) - v(OUTN)

* Take the level and its drift just before the ripple
meas tran level find diff at=99n
meas tran earlier find diff at=89n
let output_ua = level/100*1e6
let pre_drift = (level - earlier)/200e-6
echo output_ua = $&output_ua
echo pre_drift_lsb = $&pre_drift

* Find the peak deviation over three ripple periods
let deviation = abs(diff - level)
meas tran peak max deviation from=99n to=400n
let error = peak/200e-6

* Measure the gate lines against VDD and the off level
let vbp1_line = v(VDD) - v(xdac.xcore.VBP1)
let vbpc_line = v(VDD) - v(xdac.VBPC)
let top2_line = v(VDD) - v(xdac.xcore.TOP2)
meas tran vbp1_swing pp vbp1_line from=100n to=400n
meas tran vbpc_swing pp vbpc_line from=100n to=400n
meas tran top2_swing pp top2_line from=100n to=400n
meas tran vh_swing pp v(xdac.VH) from=100n to=400n
meas tran x9_swing pp v(xdac.X9) from=100n to=400n

* Report the error only from a settled full-scale output
* A drift above 0.05 LSB in the 10 ns before the ripple, or a level outside 5 % of full
* scale, leaves error_lsb unprinted so that the row fails instead of judging a stale start.
let valid = (abs(pre_drift) le 0.05) * (output_ua ge 972) * (output_ua le 1074)
if valid gt 0.5
  echo error_lsb = $&error
else
  echo ripple: no error figure because the output was unsettled or off full scale
end

* Ripple on VSS instead
alter @vripple[sin] = [ 0 0 10meg 100n ]
alter @vss[sin] = [ 0 25m 10meg 100n ]
tran 50p 400n 0 0.5n
let vss_diff = v(OUTP) - v(OUTN)

* Check the level again before the ripple
meas tran vss_level find vss_diff at=99n
meas tran vss_earlier find vss_diff at=89n
let vss_output_ua = vss_level/100*1e6
let vss_pre_drift = (vss_level - vss_earlier)/200e-6
echo vss_output_ua = $&vss_output_ua
echo vss_pre_drift_lsb = $&vss_pre_drift

* Find the peak deviation over three ripple periods
let vss_deviation = abs(vss_diff - vss_level)
meas tran vss_peak max vss_deviation from=99n to=400n
let vss_error = vss_peak/200e-6
meas tran vss_swing pp v(VSS) from=100n to=400n

let vss_valid = (abs(vss_pre_drift) le 0.05) * (vss_output_ua ge 972) * (vss_output_ua le 1074)
if vss_valid gt 0.5
  echo vss_error_lsb = $&vss_error
else
  echo ripple: no VSS error figure because the output was unsettled or off full scale
end
.endc

.end
