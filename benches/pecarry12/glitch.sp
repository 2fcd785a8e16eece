* Pecarry12 major-carry glitch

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

* Codes, changing on the falling edges
* 0 0 4095 0 2047 2048 2047 2048 2047 2048 2047, latched at 5 ns and every 10 ns after
* Bits 0 to 10 share one source and bit 11 has its own.
vlow DSL 0 pwl(0 0 20n 0 20.2n {vdd} 30n {vdd} 30.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0 60n 0 60.2n {vdd}
+ 70n {vdd} 70.2n 0 80n 0 80.2n {vdd} 90n {vdd} 90.2n 0 100n 0 100.2n {vdd})
vhigh DSH 0 pwl(0 0 20n 0 20.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 60n {vdd} 60.2n 0
+ 70n 0 70.2n {vdd} 80n {vdd} 80.2n 0 90n 0 90.2n {vdd} 100n {vdd} 100.2n 0)
rd0 DSL DIN0 100
rd1 DSL DIN1 100
rd2 DSL DIN2 100
rd3 DSL DIN3 100
rd4 DSL DIN4 100
rd5 DSL DIN5 100
rd6 DSL DIN6 100
rd7 DSL DIN7 100
rd8 DSL DIN8 100
rd9 DSL DIN9 100
rd10 DSL DIN10 100
rd11 DSH DIN11 100

* Start every latch at code 0
.ic v(xdac.xretime.xlat0.slave)=0 v(xdac.xretime.xlat1.slave)=0 v(xdac.xretime.xlat2.slave)=0 v(xdac.xretime.xlat3.slave)=0 v(xdac.xretime.xlat4.slave)=0 v(xdac.xretime.xlat5.slave)=0 v(xdac.xretime.xlat6.slave)=0 v(xdac.xretime.xlat7.slave)=0 v(xdac.xretime.xlat8.slave)=0 v(xdac.xretime.xlat9.slave)=0 v(xdac.xretime.xlat10.slave)=0 v(xdac.xretime.xlat11.slave)=0
.ic v(xdac.xretime.xlat0.slaveb)={vdd} v(xdac.xretime.xlat1.slaveb)={vdd} v(xdac.xretime.xlat2.slaveb)={vdd} v(xdac.xretime.xlat3.slaveb)={vdd} v(xdac.xretime.xlat4.slaveb)={vdd} v(xdac.xretime.xlat5.slaveb)={vdd} v(xdac.xretime.xlat6.slaveb)={vdd} v(xdac.xretime.xlat7.slaveb)={vdd} v(xdac.xretime.xlat8.slaveb)={vdd} v(xdac.xretime.xlat9.slaveb)={vdd} v(xdac.xretime.xlat10.slaveb)={vdd} v(xdac.xretime.xlat11.slaveb)={vdd}
.ic v(xdac.Q0)=0 v(xdac.Q1)=0 v(xdac.Q2)=0 v(xdac.Q3)=0 v(xdac.Q4)=0 v(xdac.Q5)=0 v(xdac.Q6)=0 v(xdac.Q7)=0 v(xdac.Q8)=0 v(xdac.Q9)=0 v(xdac.Q10)=0 v(xdac.Q11)=0
.ic v(xdac.QB0)={vdd} v(xdac.QB1)={vdd} v(xdac.QB2)={vdd} v(xdac.QB3)={vdd} v(xdac.QB4)={vdd} v(xdac.QB5)={vdd} v(xdac.QB6)={vdd} v(xdac.QB7)={vdd} v(xdac.QB8)={vdd} v(xdac.QB9)={vdd} v(xdac.QB10)={vdd} v(xdac.QB11)={vdd}

.options reltol=1e-4

.control
set num_threads=1
save v(OUTP) v(OUTN) v(CLK) v(VDD)
save v(xdac.xsteer.gp0) v(xdac.xsteer.gp1) v(xdac.xsteer.gp2) v(xdac.xsteer.gp3) v(xdac.xsteer.gp4)
save v(xdac.xsteer.gp5) v(xdac.xsteer.gp6) v(xdac.xsteer.gp7) v(xdac.xsteer.gp8) v(xdac.xsteer.gp9)
save v(xdac.xsteer.gp10) v(xdac.xsteer.gp11)
save v(xdac.xsteer.gn0) v(xdac.xsteer.gn1) v(xdac.xsteer.gn2) v(xdac.xsteer.gn3) v(xdac.xsteer.gn4)
save v(xdac.xsteer.gn5) v(xdac.xsteer.gn6) v(xdac.xsteer.gn7) v(xdac.xsteer.gn8) v(xdac.xsteer.gn9)
save v(xdac.xsteer.gn10) v(xdac.xsteer.gn11)
tran 10p 116n 0 10p
let diff = v(OUTP) - v(OUTN)
let half_vdd = v(VDD)[0]/2
let lsb = 50e-6

* Find the latching edges of the six carry changes at the CLK pin
* A measure that fails keeps its old value, so each one starts from a value that fails the edge check.
let edges = vector(7)
let edges_ok = 1
let index = 0
while index < 7
  let edge_number = index + 6
  let edge = 1
  meas tran edge when v(CLK)=$&half_vdd rise=$&edge_number
  let edges[index] = edge
  if abs(edge - 55e-9 - index*10e-9) > 0.5e-9
    let edges_ok = 0
  end
  let index = index + 1
end

* Integrate each period against its settled value
* Records 0, 2 and 4 step from 2047 to 2048, records 1, 3 and 5 from 2048 to 2047. The settled value
* is the average over the last nanosecond before the next edge.
let areas = vector(6)
let peaks = vector(6)
let finals = vector(6)
let index = 0
while index < 6
  let start_time = edges[index]
  let end_time = edges[index + 1]
  let final_start = end_time - 1e-9
  let final = 1e9
  let total = 1e9
  let high = 1e9
  let low = -1e9
  meas tran final avg diff from=$&final_start to=$&end_time
  meas tran total integ diff from=$&start_time to=$&end_time
  meas tran high max diff from=$&start_time to=$&end_time
  meas tran low min diff from=$&start_time to=$&end_time
  let finals[index] = final
  let areas[index] = (total - final*(end_time - start_time))*1e12
  let excursions = vector(2)
  let excursions[0] = abs(high - final)
  let excursions[1] = abs(low - final)
  let peaks[index] = vecmax(excursions)/lsb
  let index = index + 1
end

* Check the settled levels: 0 and 4095 within 10 % of 204.75 mV apart, the carry step 0.2 to 1.8 LSB
* The macro runs at its zero trim codes, where the nominal die's major carry moves by up to about
* 0.5 LSB12 over the corners, so the window is wider than the 10-bit's. It still rejects a dead,
* reversed or doubled step. The step is read in the LSB of the measured endpoints.
let level_high = 1e9
let level_low = -1e9
meas tran level_high find diff at=34n
meas tran level_low find diff at=44n
let span = (level_high - level_low)/(4095*lsb)
let levels_ok = (span gt 0.9) * (span lt 1.1)
let index = 0
while index < 3
  let carry_step = (finals[2*index] - finals[2*index + 1])/(span*lsb)
  if (carry_step < 0.2) or (carry_step > 1.8)
    let levels_ok = 0
  end
  let index = index + 1
end

* Report the worst period of each direction
let up_area = areas[0]
let down_area = areas[1]
let index = 0
while index < 3
  if abs(areas[2*index]) > abs(up_area)
    let up_area = areas[2*index]
  end
  if abs(areas[2*index + 1]) > abs(down_area)
    let down_area = areas[2*index + 1]
  end
  let index = index + 1
end
let worst_area = vecmax(abs(areas))
let worst_peak = vecmax(peaks)
echo glitch_up_pvs = $&up_area
echo glitch_down_pvs = $&down_area
if edges_ok and levels_ok
  echo glitch_area_pvs = $&worst_area
  echo glitch_peak_lsb = $&worst_peak
else
  echo glitch bench invalid, edges $&edges_ok, levels $&levels_ok, span $&span
end

* Time each bit from the CLK pin to the crossing of its switch gates
* At the 95 ns edge (2047 to 2048) bits 0 to 10 fall and bit 11 rises, and at the 105 ns edge the reverse.
* The level of each crossing shows that both switches of a pair are on while they hand over.
let rise_delays = vector(12)
let fall_delays = vector(12)
let crossing_levels = vector(24)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let gate_diff = v(xdac.xsteer.gp{$bit}) - v(xdac.xsteer.gn{$bit})
  let up_edge = edges[5]
  let down_edge = edges[4]
  if $bit = 11
    let up_edge = edges[4]
    let down_edge = edges[5]
  end
  let cross_up = 1
  let cross_down = 1
  meas tran cross_up when gate_diff=0 td=$&up_edge cross=1
  meas tran cross_down when gate_diff=0 td=$&down_edge cross=1
  let gate_up = 1e9
  let gate_down = 1e9
  meas tran gate_up find v(xdac.xsteer.gp{$bit}) at=$&cross_up
  meas tran gate_down find v(xdac.xsteer.gp{$bit}) at=$&cross_down
  let crossing_levels[2*{$bit}] = gate_up
  let crossing_levels[2*{$bit} + 1] = gate_down
  let rise_delays[{$bit}] = (cross_up - up_edge)*1e12
  let fall_delays[{$bit}] = (cross_down - down_edge)*1e12
  let rise_ps = rise_delays[{$bit}]
  let fall_ps = fall_delays[{$bit}]
  echo delay_b{$bit}_rise_ps = $&rise_ps
  echo delay_b{$bit}_fall_ps = $&fall_ps
end

* Report the highest crossing
let level_max = vecmax(crossing_levels)*1e3
echo crossing_level_max_mv = $&level_max
.endc

.end
