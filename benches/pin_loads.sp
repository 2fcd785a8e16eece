* Pecarry pin loads and reference

.include spice/pecarry_dac.spice

* Supply and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u
rref IREF 0 20meg

* Macro at code 0 and trim code 16, every input on a source of its own
xdac VDD 0 IREF CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 T0 T1 T2 T3 T4 OUTP OUTN pecarry_dac
vclk CLK 0 dc 0 ac 0 pulse(0 {vdd} 2n 0.2n 0.2n 4.8n 10n 3)
vd0 D0 0 dc 0 ac 0
vd1 D1 0 dc 0
vd2 D2 0 dc 0
vd3 D3 0 dc 0
vd4 D4 0 dc 0
vd5 D5 0 dc 0
vd6 D6 0 dc 0
vd7 D7 0 dc 0
vd8 D8 0 dc 0
vd9 D9 0 dc 0 ac 0
vt0 T0 0 dc 0 ac 0
vt1 T1 0 dc 0
vt2 T2 0 dc 0
vt3 T3 0 dc 0
vt4 T4 0 dc {vdd} ac 0

* Load the outputs
rp OUTP 0 100
cp OUTP 0 0.5p
rn OUTN 0 100
cn OUTN 0 0.5p

.nodeset v(IREF)=0.89 v(xdac.xcore.VBP1)={vdd-1.0} v(xdac.VBPC)={vdd-1.25} v(xdac.xcore.TOP1)=0.7 v(xdac.xcore.TOP2)={vdd-1.0}
.nodeset v(xdac.xcore.DM1)=0.2 v(xdac.xcore.DM2)=0.2 v(xdac.VREG)=0.72 v(xdac.VH)=0.8

.control
set num_threads=1
op
let supply = v(VDD)
set supply = "$&supply"

* Read each pin's capacitance at 10 MHz, one pin excited at a time, with the clock low and high
* An input's load changes with the state of the latch behind it, so the larger of the two is
* printed, in fF, under the name of the pin's source.
foreach pin vclk vd0 vd9 vt0 vt4
  alter $pin acmag = 1
  alter vclk dc = 0
  ac lin 1 10meg 10meg
  let low = -imag(i($pin))/(2*pi*10e6)*1e15
  set low = "$&low"
  alter vclk dc = $supply
  ac lin 1 10meg 10meg
  let load = -imag(i($pin))/(2*pi*10e6)*1e15
  if $low > load
    let load = $low
  end
  echo load_ff_$pin = $&load
  alter $pin acmag = 0
end

* Step the reference 10 % either way and read its pin and the full scale
* Three clock edges load code 0 first, because an operating point leaves the latches in any state,
* and a latch caught between its states holds both switches of its bit off.
foreach current 9 10 11
  let amperes = $current*1e-6
  alter iref dc = $&amperes
  tran 0.1n 35n
  let total = (v(OUTP) + v(OUTN))/100*1e6
  meas tran full_scale find total at=34n
  meas tran pin find v(IREF) at=34n
  echo full_scale_ua_at_$current = $&full_scale
  echo iref_pin_v_at_$current = $&pin
end
.endc

.end
