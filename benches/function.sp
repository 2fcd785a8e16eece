* Pecarry function at 100 MS/s

.include spice/pecarry_dac.spice
.include benches/macro.spice

* Supply and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u
rref IREF 0 20meg
cref IREF 0 0.5p

* Clock, rising at 5 ns and every 10 ns after
vclk CLKS 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 4.8n 10n)
rclk CLKS CLK 100

* Codes, changing on the falling edges
* 0 0 1023 0 511 512 511 512 1 0 2 0 4 0 8 0 16 0 32 0 64 0 128 0 256 0 341 682 1023 31 992 1023
vd0 DS0 0 pwl(0 {0*vdd} 20n {0*vdd} 20.2n {1*vdd} 30n {1*vdd} 30.2n {0*vdd} 40n {0*vdd} 40.2n {1*vdd} 50n {1*vdd} 50.2n {0*vdd} 60n {0*vdd} 60.2n {1*vdd} 70n {1*vdd} 70.2n {0*vdd} 80n {0*vdd} 80.2n {1*vdd} 90n {1*vdd} 90.2n {0*vdd} 260n {0*vdd} 260.2n {1*vdd} 270n {1*vdd} 270.2n {0*vdd} 280n {0*vdd} 280.2n {1*vdd} 300n {1*vdd} 300.2n {0*vdd} 310n {0*vdd} 310.2n {1*vdd})
rd0 DS0 DIN0 100
vd1 DS1 0 pwl(0 {0*vdd} 20n {0*vdd} 20.2n {1*vdd} 30n {1*vdd} 30.2n {0*vdd} 40n {0*vdd} 40.2n {1*vdd} 50n {1*vdd} 50.2n {0*vdd} 60n {0*vdd} 60.2n {1*vdd} 70n {1*vdd} 70.2n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 110n {1*vdd} 110.2n {0*vdd} 270n {0*vdd} 270.2n {1*vdd} 300n {1*vdd} 300.2n {0*vdd} 310n {0*vdd} 310.2n {1*vdd})
rd1 DS1 DIN1 100
vd2 DS2 0 pwl(0 {0*vdd} 20n {0*vdd} 20.2n {1*vdd} 30n {1*vdd} 30.2n {0*vdd} 40n {0*vdd} 40.2n {1*vdd} 50n {1*vdd} 50.2n {0*vdd} 60n {0*vdd} 60.2n {1*vdd} 70n {1*vdd} 70.2n {0*vdd} 120n {0*vdd} 120.2n {1*vdd} 130n {1*vdd} 130.2n {0*vdd} 260n {0*vdd} 260.2n {1*vdd} 270n {1*vdd} 270.2n {0*vdd} 280n {0*vdd} 280.2n {1*vdd} 300n {1*vdd} 300.2n {0*vdd} 310n {0*vdd} 310.2n {1*vdd})
rd2 DS2 DIN2 100
vd3 DS3 0 pwl(0 {0*vdd} 20n {0*vdd} 20.2n {1*vdd} 30n {1*vdd} 30.2n {0*vdd} 40n {0*vdd} 40.2n {1*vdd} 50n {1*vdd} 50.2n {0*vdd} 60n {0*vdd} 60.2n {1*vdd} 70n {1*vdd} 70.2n {0*vdd} 140n {0*vdd} 140.2n {1*vdd} 150n {1*vdd} 150.2n {0*vdd} 270n {0*vdd} 270.2n {1*vdd} 300n {1*vdd} 300.2n {0*vdd} 310n {0*vdd} 310.2n {1*vdd})
rd3 DS3 DIN3 100
vd4 DS4 0 pwl(0 {0*vdd} 20n {0*vdd} 20.2n {1*vdd} 30n {1*vdd} 30.2n {0*vdd} 40n {0*vdd} 40.2n {1*vdd} 50n {1*vdd} 50.2n {0*vdd} 60n {0*vdd} 60.2n {1*vdd} 70n {1*vdd} 70.2n {0*vdd} 160n {0*vdd} 160.2n {1*vdd} 170n {1*vdd} 170.2n {0*vdd} 260n {0*vdd} 260.2n {1*vdd} 270n {1*vdd} 270.2n {0*vdd} 280n {0*vdd} 280.2n {1*vdd} 300n {1*vdd} 300.2n {0*vdd} 310n {0*vdd} 310.2n {1*vdd})
rd4 DS4 DIN4 100
vd5 DS5 0 pwl(0 {0*vdd} 20n {0*vdd} 20.2n {1*vdd} 30n {1*vdd} 30.2n {0*vdd} 40n {0*vdd} 40.2n {1*vdd} 50n {1*vdd} 50.2n {0*vdd} 60n {0*vdd} 60.2n {1*vdd} 70n {1*vdd} 70.2n {0*vdd} 180n {0*vdd} 180.2n {1*vdd} 190n {1*vdd} 190.2n {0*vdd} 270n {0*vdd} 270.2n {1*vdd} 290n {1*vdd} 290.2n {0*vdd} 300n {0*vdd} 300.2n {1*vdd})
rd5 DS5 DIN5 100
vd6 DS6 0 pwl(0 {0*vdd} 20n {0*vdd} 20.2n {1*vdd} 30n {1*vdd} 30.2n {0*vdd} 40n {0*vdd} 40.2n {1*vdd} 50n {1*vdd} 50.2n {0*vdd} 60n {0*vdd} 60.2n {1*vdd} 70n {1*vdd} 70.2n {0*vdd} 200n {0*vdd} 200.2n {1*vdd} 210n {1*vdd} 210.2n {0*vdd} 260n {0*vdd} 260.2n {1*vdd} 270n {1*vdd} 270.2n {0*vdd} 280n {0*vdd} 280.2n {1*vdd} 290n {1*vdd} 290.2n {0*vdd} 300n {0*vdd} 300.2n {1*vdd})
rd6 DS6 DIN6 100
vd7 DS7 0 pwl(0 {0*vdd} 20n {0*vdd} 20.2n {1*vdd} 30n {1*vdd} 30.2n {0*vdd} 40n {0*vdd} 40.2n {1*vdd} 50n {1*vdd} 50.2n {0*vdd} 60n {0*vdd} 60.2n {1*vdd} 70n {1*vdd} 70.2n {0*vdd} 220n {0*vdd} 220.2n {1*vdd} 230n {1*vdd} 230.2n {0*vdd} 270n {0*vdd} 270.2n {1*vdd} 290n {1*vdd} 290.2n {0*vdd} 300n {0*vdd} 300.2n {1*vdd})
rd7 DS7 DIN7 100
vd8 DS8 0 pwl(0 {0*vdd} 20n {0*vdd} 20.2n {1*vdd} 30n {1*vdd} 30.2n {0*vdd} 40n {0*vdd} 40.2n {1*vdd} 50n {1*vdd} 50.2n {0*vdd} 60n {0*vdd} 60.2n {1*vdd} 70n {1*vdd} 70.2n {0*vdd} 240n {0*vdd} 240.2n {1*vdd} 250n {1*vdd} 250.2n {0*vdd} 260n {0*vdd} 260.2n {1*vdd} 270n {1*vdd} 270.2n {0*vdd} 280n {0*vdd} 280.2n {1*vdd} 290n {1*vdd} 290.2n {0*vdd} 300n {0*vdd} 300.2n {1*vdd})
rd8 DS8 DIN8 100
vd9 DS9 0 pwl(0 {0*vdd} 20n {0*vdd} 20.2n {1*vdd} 30n {1*vdd} 30.2n {0*vdd} 50n {0*vdd} 50.2n {1*vdd} 60n {1*vdd} 60.2n {0*vdd} 70n {0*vdd} 70.2n {1*vdd} 80n {1*vdd} 80.2n {0*vdd} 270n {0*vdd} 270.2n {1*vdd} 290n {1*vdd} 290.2n {0*vdd} 300n {0*vdd} 300.2n {1*vdd})
rd9 DS9 DIN9 100

.options reltol=1e-4

.control
set num_threads=1
save v(OUTP) v(OUTN) v(VDD) v(IREF) v(xdac.xcore.xmsb.s_b9_1) v(xdac.X9)
tran 20p 326n 0 100p
let diff = v(OUTP) - v(OUTN)
let source_vsd = v(VDD) - v(xdac.xcore.xmsb.s_b9_1)
let cascode_vsd = v(xdac.xcore.xmsb.s_b9_1) - v(xdac.X9)

* Sample each code 1 ns before the next rising edge
compose code values 0 0 1023 0 511 512 511 512 1 0 2 0 4 0 8 0 16 0 32 0 64 0 128 0 256 0 341 682 1023 31 992 1023
let out = vector(32)
let index = 0
while index < 32
  let sample_time = 14e-9 + index*10e-9
  meas tran sample find diff at=$&sample_time
  let out[index] = sample
  let sample = 1e9
  let index = index + 1
end

* Compare with the line through codes 0 and 1023
let low = out[1]
let high = out[31]
let lsb = (high - low)/1023
let error = abs(out - low - code*lsb)/abs(lsb)
let worst = vecmax(error)
let full_scale = (high - low)/200*1e6
echo worst_error_lsb = $&worst
echo full_scale_ua = $&full_scale

* Spread code 0 over its twelve visits
let zero_visits = 0
let zero_high = -1e9
let zero_low = 1e9
let index = 0
while index < 32
  if code[index] = 0
    let zero_visits = zero_visits + 1
    if out[index] gt zero_high
      let zero_high = out[index]
    end
    if out[index] lt zero_low
      let zero_low = out[index]
    end
  end
  let index = index + 1
end
let memory = (zero_high - zero_low)/abs(lsb)
if zero_visits = 12
  echo memory_lsb = $&memory
end

* Read the reference pin and the current that reaches it
* The 20 Mohm shunt takes part of the 10 uA, so full scale is given against what is left.
meas tran iref_pin_v find v(IREF) at=314n
let iref_in = 1e6 * (10e-6 - iref_pin_v / 20e6)
echo iref_in_ua = $&iref_in
let full_scale_ratio = full_scale / iref_in
echo full_scale_per_iref = $&full_scale_ratio

* Check bit 9 headroom at code 1023
meas tran bit9_source_vsd_v find source_vsd at=314n
meas tran bit9_cascode_vsd_v find cascode_vsd at=314n
.endc

.end
