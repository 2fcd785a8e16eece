* Pecarry12 supply ripple at full scale

.include spice/pecarry12_dac.spice
.include benches/pecarry12/macro.spice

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

* Hold code 4095 from the start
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
rd10 DS DIN10 100
rd11 DS DIN11 100

.control
set num_threads=1
save v(OUTP) v(OUTN) v(VDD) v(VSS) v(xdac.xcore.VBP1) v(xdac.VBPC) v(xdac.xcore.TOP2) v(xdac.xcore.TOP4)
save v(xdac.xcore.TOP1) v(xdac.xcore.TOP3) v(xdac.VREG1) v(xdac.VREG2) v(xdac.VH)
save v(xdac.X8) v(xdac.X9) v(xdac.X10) v(xdac.X11)

* Ripple on VDD
tran 50p 400n 0 0.5n
let diff = v(OUTP) - v(OUTN)

* Take the level and its drift just before the ripple
meas tran level find diff at=99n
meas tran earlier find diff at=89n
let output_ua = level/100*1e6
let pre_drift = (level - earlier)/50e-6
echo output_ua = $&output_ua
echo pre_drift_lsb = $&pre_drift

* Find the peak deviation over three ripple periods
let deviation = abs(diff - level)
meas tran peak max deviation from=99n to=400n
let error = peak/50e-6

* Measure each contributor as the swing of its line
* The deck cannot split the output error between them, so the gate lines are taken against VDD,
* the NMOS gates, loop outputs and VH against the macro's ground, and the bit nodes as they are.
let vbp1_line = v(VDD) - v(xdac.xcore.VBP1)
let vbpc_line = v(VDD) - v(xdac.VBPC)
let top2_line = v(VDD) - v(xdac.xcore.TOP2)
let top4_line = v(VDD) - v(xdac.xcore.TOP4)
let top1_line = v(xdac.xcore.TOP1) - v(VSS)
let top3_line = v(xdac.xcore.TOP3) - v(VSS)
let vreg1_line = v(xdac.VREG1) - v(VSS)
let vreg2_line = v(xdac.VREG2) - v(VSS)
let vh_line = v(xdac.VH) - v(VSS)
meas tran vbp1_swing pp vbp1_line from=100n to=400n
meas tran vbpc_swing pp vbpc_line from=100n to=400n
meas tran top2_swing pp top2_line from=100n to=400n
meas tran top4_swing pp top4_line from=100n to=400n
meas tran top1_swing pp top1_line from=100n to=400n
meas tran top3_swing pp top3_line from=100n to=400n
meas tran vreg1_swing pp vreg1_line from=100n to=400n
meas tran vreg2_swing pp vreg2_line from=100n to=400n
meas tran vh_swing pp vh_line from=100n to=400n
meas tran x8_swing pp v(xdac.X8) from=100n to=400n
meas tran x9_swing pp v(xdac.X9) from=100n to=400n
meas tran x10_swing pp v(xdac.X10) from=100n to=400n
meas tran x11_swing pp v(xdac.X11) from=100n to=400n

* Report the error only from a settled full-scale output
* A drift above 0.05 LSB in the 10 ns before the ripple, or a level outside 5 % of full
* scale, leaves error_lsb unprinted so that the row fails instead of judging a stale start.
let valid = (abs(pre_drift) le 0.05) * (output_ua ge 972.6) * (output_ua le 1074.9)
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
let vss_pre_drift = (vss_level - vss_earlier)/50e-6
echo vss_output_ua = $&vss_output_ua
echo vss_pre_drift_lsb = $&vss_pre_drift

* Find the peak deviation over three ripple periods
let vss_deviation = abs(vss_diff - vss_level)
meas tran vss_peak max vss_deviation from=99n to=400n
let vss_error = vss_peak/50e-6
meas tran vss_swing pp v(VSS) from=100n to=400n

* Measure the same contributors under the ground ripple
let vss_vbp1_line = v(VDD) - v(xdac.xcore.VBP1)
let vss_vbpc_line = v(VDD) - v(xdac.VBPC)
let vss_top2_line = v(VDD) - v(xdac.xcore.TOP2)
let vss_top4_line = v(VDD) - v(xdac.xcore.TOP4)
let vss_top1_line = v(xdac.xcore.TOP1) - v(VSS)
let vss_top3_line = v(xdac.xcore.TOP3) - v(VSS)
let vss_vreg1_line = v(xdac.VREG1) - v(VSS)
let vss_vreg2_line = v(xdac.VREG2) - v(VSS)
let vss_vh_line = v(xdac.VH) - v(VSS)
meas tran vss_vbp1_swing pp vss_vbp1_line from=100n to=400n
meas tran vss_vbpc_swing pp vss_vbpc_line from=100n to=400n
meas tran vss_top2_swing pp vss_top2_line from=100n to=400n
meas tran vss_top4_swing pp vss_top4_line from=100n to=400n
meas tran vss_top1_swing pp vss_top1_line from=100n to=400n
meas tran vss_top3_swing pp vss_top3_line from=100n to=400n
meas tran vss_vreg1_swing pp vss_vreg1_line from=100n to=400n
meas tran vss_vreg2_swing pp vss_vreg2_line from=100n to=400n
meas tran vss_vh_swing pp vss_vh_line from=100n to=400n
meas tran vss_x8_swing pp v(xdac.X8) from=100n to=400n
meas tran vss_x9_swing pp v(xdac.X9) from=100n to=400n
meas tran vss_x10_swing pp v(xdac.X10) from=100n to=400n
meas tran vss_x11_swing pp v(xdac.X11) from=100n to=400n

let vss_valid = (abs(vss_pre_drift) le 0.05) * (vss_output_ua ge 972.6) * (vss_output_ua le 1074.9)
if vss_valid gt 0.5
  echo vss_error_lsb = $&vss_error
else
  echo ripple: no VSS error figure because the output was unsettled or off full scale
end
.endc

.end
