* Pecarry pin loads and reference

.include spice/pecarry_dac.spice

* Supply and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u
rref IREF 0 20meg

* Macro at code 0 and trim code 16, every input on a source of its own
xdac VDD 0 IREF CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 T0 T1 T2 T3 T4 OUTP OUTN pecarry_dac
vclk CLK 0 dc 0 ac 0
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

* Read each pin's capacitance at 10 MHz, one pin excited at a time, first with the clock low
* An input's load changes with the state of the latch behind it, so both clock levels are read
* and the larger is printed.
alter @vclk[acmag] = 1
ac lin 1 10meg 10meg
let load = -imag(i(vclk))/(2*pi*10e6)*1e15
set clk_low = "$&load"
alter @vclk[acmag] = 0
alter @vd0[acmag] = 1
ac lin 1 10meg 10meg
let load = -imag(i(vd0))/(2*pi*10e6)*1e15
set d0_low = "$&load"
alter @vd0[acmag] = 0
alter @vd9[acmag] = 1
ac lin 1 10meg 10meg
let load = -imag(i(vd9))/(2*pi*10e6)*1e15
set d9_low = "$&load"
alter @vd9[acmag] = 0
alter @vt0[acmag] = 1
ac lin 1 10meg 10meg
let load = -imag(i(vt0))/(2*pi*10e6)*1e15
set t0_low = "$&load"
alter @vt0[acmag] = 0
alter @vt4[acmag] = 1
ac lin 1 10meg 10meg
let load = -imag(i(vt4))/(2*pi*10e6)*1e15
set t4_low = "$&load"
alter @vt4[acmag] = 0

* Hold the clock high and read them again
alter vclk dc = $supply
alter @vclk[acmag] = 1
ac lin 1 10meg 10meg
let load = -imag(i(vclk))/(2*pi*10e6)*1e15
set clk_high = "$&load"
alter @vclk[acmag] = 0
alter @vd0[acmag] = 1
ac lin 1 10meg 10meg
let load = -imag(i(vd0))/(2*pi*10e6)*1e15
set d0_high = "$&load"
alter @vd0[acmag] = 0
alter @vd9[acmag] = 1
ac lin 1 10meg 10meg
let load = -imag(i(vd9))/(2*pi*10e6)*1e15
set d9_high = "$&load"
alter @vd9[acmag] = 0
alter @vt0[acmag] = 1
ac lin 1 10meg 10meg
let load = -imag(i(vt0))/(2*pi*10e6)*1e15
set t0_high = "$&load"
alter @vt0[acmag] = 0
alter @vt4[acmag] = 1
ac lin 1 10meg 10meg
let load = -imag(i(vt4))/(2*pi*10e6)*1e15
set t4_high = "$&load"
alter @vt4[acmag] = 0

* Print the larger load of each pin in fF
let clk_ff = $clk_low
if $clk_high > $clk_low
  let clk_ff = $clk_high
end
echo clk_ff = $&clk_ff
let d0_ff = $d0_low
if $d0_high > $d0_low
  let d0_ff = $d0_high
end
echo d0_ff = $&d0_ff
let d9_ff = $d9_low
if $d9_high > $d9_low
  let d9_ff = $d9_high
end
echo d9_ff = $&d9_ff
let t0_ff = $t0_low
if $t0_high > $t0_low
  let t0_ff = $t0_high
end
echo t0_ff = $&t0_ff
let t4_ff = $t4_low
if $t4_high > $t4_low
  let t4_ff = $t4_high
end
echo t4_ff = $&t4_ff

* Step the reference 10 % either way and read its pin and the full scale
* Full scale is the sum of both outputs, which holds whatever state the latches take in an operating point.
alter iref dc = 9e-6
op
let full_scale = (v(OUTP) + v(OUTN))/100*1e6
let pin = v(IREF)
echo full_scale_9ua = $&full_scale
echo iref_pin_9ua_v = $&pin
alter iref dc = 10e-6
op
let full_scale = (v(OUTP) + v(OUTN))/100*1e6
let pin = v(IREF)
echo full_scale_10ua = $&full_scale
echo iref_pin_10ua_v = $&pin
alter iref dc = 11e-6
op
let full_scale = (v(OUTP) + v(OUTN))/100*1e6
let pin = v(IREF)
echo full_scale_11ua = $&full_scale
echo iref_pin_11ua_v = $&pin
.endc

.end
