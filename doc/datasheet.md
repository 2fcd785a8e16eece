# Pecarry datasheet

Pecarry is a 10-bit, 100 MS/s binary-weighted current-steering DAC hard macro for SKY130, with a production trim of its major carry. It is meant to set a droop-detector threshold or an adaptive-clock reference beside a processor core. The output is a differential current of 1.023 mA full scale into 100 ohm per side, so one LSB is 1 uA, or 200 uV differential. The macro runs from one supply of 1.62 to 1.98 V on 1.8 V devices, from -40 to 110 C.

The five LSBs come from array A1 of 1 uA units (CS1). The five MSBs come from array A2 of 32 uA units (CS2). CS2 is copied from A11, an always-on replica of 32 A1 units, by the cascoded mirror CM12, whose drains an OTA holds equal. The major-carry DNL (codes 511 to 512) is then set by how well one A2 unit matches 32 A1 units, and a 5-bit trim current added to CS2 corrects it in steps of 0.25 LSB. Every current source is a cascoded PMOS, and each switch pair sits in an n-well tied to its own bit node. The switch gates swing between VSS (on) and a follower rail VH (off), so no bias rail carries the gate charge.

```
 IREF 10 uA -> [bias] --VBPC, VH-------------------------------------+
                 | 16 uA                                             |
                 v                                                   |
 [lsb: A1 31 units + A11 32 units + reference 16 units + CM12]       |
   A11 -> TOP1 <- [trim] (k-16) x 0.25 uA, T[4:0]                    |
   D1, D2 -> [ota] -> VREG (M2c gate)                                |
   M2c pulls 128 uA -> TOP2, the A2 reference                        |
 [msb: A2 31 x 32 uA + reference + dummies]                          |
   X0..X5 -> [switch pairs, n-well on X] -> OUTP / OUTN              |
   X6..X9 -> [switch pairs, n-well on VW = VDD - Vsg] -> OUTP / OUTN |
 CLK -> [clkbuf] -> [latch] x10 <- D[9:0]                            |
                      +-> [driver] x10 (on level VSS, off level VH) <+
 pecarry_ctrl: code and trim registers -> D[9:0], T[4:0]
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 10 uA from the reference into an NMOS diode, so the pin is referenced to VSS |
| CLK | input | 100 MHz, 1.8 V CMOS; D is sampled on the rising edge |
| D0 to D9 | input | code, 1.8 V CMOS, stable from 2 ns before to 2 ns after the rising edge of CLK |
| T0 to T4 | input | trim code, static; 16 is the untrimmed setting |
| OUTP, OUTN | output | OUTP carries code times 1 uA and OUTN the complement, each into 100 ohm to VSS with 0.5 pF |

You drive D and T from the register logic pecarry_ctrl (rtl/pecarry_ctrl.sv), which you place in the digital domain beside the macro on the same clock.

| Port | Direction | Description |
|---|---|---|
| clk | input | the CLK of the macro, 100 MHz |
| rst_n | input | asynchronous reset, active low; sets code 0 and trim 16 in both register stages |
| code_load, code_in[9:0] | input | loads the code on the rising edge of clk |
| trim_load, trim_in[4:0] | input | loads the trim code on the rising edge of clk |
| D[9:0], T[4:0] | output | launched on the falling edge of clk, half a period from the edge on which the macro samples D |

A code loaded on rising edge n leaves pecarry_ctrl on the falling edge that follows, is sampled by the macro on edge n + 1, and starts to move the output about 0.5 ns later at tt (each bit's delay that the linearity bench fits at every corner, listed in its log).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 25 | 110 | C |
| Reference current into IREF | | 10 | | uA |
| Clock frequency | | 100 | 100 | MHz |
| Setup and hold of D against the rising edge of CLK | 2 | | | ns |
| Load on each output | | 100 ohm with 0.5 pF to VSS | | |

## Electrical characteristics

The figures below are the worst over the corners and mismatch seeds of each row, from `signoff run signoff/pecarry.toml` in the CI run of commit 6977f3d (.ci/run on a clean clone). The CI run of commit eeeb51b printed the same figures and ended SIGNOFF PASS. The corners are tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C, high passives), ff_hot (1.98 V, 110 C, low passives) and ss_cold_low (ss, 1.62 V, -40 C, low passives). Rows under mismatch run ten fixed seeds at each corner they list. In the Source column, "transistors" means the whole current path in ngspice with the LSB core and the A2 array from their extracted layouts and every other block from its schematic with junction areas and estimated wire loads, and "model" means the real-number model with its parameters from the transistors at the same corner and seed.

| Parameter | Conditions | Limit | Worst | Where | Source |
|---|---|---|---|---|---|
| Resolution | | | 10 bits | | |
| Full-scale current | codes 0 and 1023, 100 ohm per side | 972 to 1074 uA | 1004.9 to 1033.6 uA | | transistors, function bench |
| Settled output error from the endpoint line | 32 codes at 100 MS/s | at most 1.0 LSB | 0.062 LSB | ff_hot | transistors, function bench |
| Spread of code 0 over its twelve visits | 100 MS/s | at most 0.1 LSB | 0.019 LSB | ff_hot | transistors, function bench |
| Major-carry DNL after trim | trim code held from 25 C and 1.8 V | at most 0.7 LSB | 0.206 LSB | ss_cold, seed 5 | transistors, linearity bench |
| Major-carry DNL after trim | 1.62 V and 110 C, each process | at most 0.7 LSB | 0.213 LSB | tt, seed 7 | transistors, linearity bench |
| Major-carry DNL after trim | ss_cold_low | at most 0.7 LSB | 0.192 LSB | ss_cold_low, seed 5 | transistors, linearity bench |
| Major-carry DNL before trim (stretch) | trim code 16 | at most 1.0 LSB | 0.520 LSB | ss_cold, seed 1 | transistors, linearity bench |
| INL over all 1024 codes after trim | endpoint line | at most 1.0 LSB | 0.502 LSB | ss_cold, seed 1 | model, linearity bench |
| Model against transistors, carry before trim | each corner | at most 0.2 LSB | 0.006 LSB | ff_hot, seed 2 | model and transistors, linearity bench |
| Major-carry glitch area | 511 to 512 and back at 100 MS/s, after a full-scale history | at most 1.0 pV s | 0.406 pV s | tt | transistors, glitch bench |
| SFDR | 10.16 MHz full-scale tone, 13 cycles in 128 samples, each averaged over its clock period, nominal die, tt and ff_hot | at least 60 dBc | 70.02 dBc | ff_hot | transistors, tone bench |
| SFDR, model against transistors | the same tone, codes and die | at most 3.0 dB | 1.93 dB | tt | model and transistors, tone bench |
| Dynamic spur | the same tone, transistors less the static record of the same codes | at most -74 dBc | -75.80 dBc | ff_hot | transistors, tone bench |
| SFDR (stretch, not met) | 9.9 MHz full-scale tone at 100 MS/s, first Nyquist zone | at least 60 dBc | 56.38 dBc | ss_cold, seed 8 | model, linearity bench |
| Full-scale step settling to 0.5 LSB | from the clock edge, after four full-scale toggles | at most 6.0 ns | 2.035 ns | ff_hot | transistors, settling bench |
| Output error under supply ripple | 50 mV peak-to-peak 10 MHz sine on VDD, code 1023 | at most 0.5 LSB | 0.361 LSB | ss_cold_low | transistors, ripple bench |
| Output error under ground ripple | the same sine on VSS against the load ground, VDD held | at most 0.5 LSB | 0.328 LSB | ss_cold_low | transistors, ripple bench |
| Smallest Vds - Vdsat of the current path | codes 0 and 1023, trim code 16 | at least 0.05 V | 0.0586 V | ff_hot | transistors, headroom bench |
| Phase margin of the CS2 equalising loop | | at least 55 deg | 82.66 deg | ss_cold_low | transistors, ota_stb bench |
| Power-up time | full scale within 0.5 LSB after the 1 us supply ramp | at most 10 us | 7.245 us | ss_cold | transistors, startup bench |
| Full scale after power-up | from its own operating point | 972 to 1074 uA | 1004.9 to 1033.6 uA | | transistors, startup bench |
| Supply power | random codes at 100 MS/s, tt only | at most 5.0 mW | 2.879 mW | tt | transistors, power bench |
| pecarry_ctrl, failed checks of its testbench around the model | | 0 | 0 | | Icarus, logic_bench |
| pecarry_ctrl, outputs unknown after reset | | 0 | 0 | | Icarus, logic_reset |
| pecarry_ctrl, routing violations | stock OpenROAD flow on sky130hd | 0 | 0 | | logic_flow |
| pecarry_ctrl, worst setup or hold slack | ss 100 C 1.60 V, 5 % derate | at least 0 ns | 0.822 ns | | logic_flow |
| pecarry_ctrl, worst setup or hold slack | ff -40 C 1.95 V, 5 % derate | at least 0 ns | 0.295 ns | | logic_flow |

Both drawn cores pass both DRC decks with no error and match their schematics in LVS (`signoff run signoff/pecarry_lsb.toml` and `signoff run signoff/pecarry_msb.toml`, SIGNOFF PASS in the same CI run). Their own carry rows on the extracted cores read 0.224 LSB (LSB core, ss_cold, seed 8) and 0.156 LSB (A2 array, ff_hot, seed 6). The stretch rows are printed and gate nothing. The stretch SFDR of the model is below 60 dBc on 4 of its 30 runs, from 56.38 dBc. Noise is not given, because ngspice has no periodic noise analysis.

### Dynamic linearity

The tone bench also plays its codes through the static bit weights of the same die, fitted to the transistor record by a least-squares gain and offset. The ideal 10-bit codes give 69.98 dBc on this record, so the transistor SFDR is judged against that static record, and the largest spur of the transistor record less the static record is the dynamic spur. Its row (dynamic_spur, at most -74 dBc) is met at tt and ff_hot. The charge of the bit nodes of bits 6 to 9, which follow the outputs through the on switches, sets it; those switches have their wells on a line one lvt Vsg below VDD, which cuts the following at ff_hot. The figures are from the tone bench in the CI run of commit 6977f3d.

| Corner | Transistor SFDR | Static record SFDR | Model SFDR | Dynamic spur |
|---|---|---|---|---|
| tt | 70.53 dBc | 70.02 dBc | 68.61 dBc | -79.79 dBc |
| ff_hot | 70.02 dBc | 69.79 dBc | 70.33 dBc | -75.80 dBc |

## Trim procedure

You trim each die once, at 25 C and 1.8 V, and hold the chosen code at every supply and temperature by loading it into pecarry_ctrl after reset. The procedure is tcl/trim_procedure.tcl, which the linearity bench also runs before it measures the carry at each corner.

1. Set trim code 16 and measure the output current at codes 0, 31, 511 and 512.
2. Compute the carry in A1 units, DNL = (I512 - I511) / LSB1 - 1 with LSB1 = (I31 - I0) / 31. The endpoint LSB is not used, because it moves with the very error being trimmed.
3. Reject the die when the code it needs, 16 - DNL / 0.25, lies outside 0 to 31.
4. Apply k = 16 - round(DNL / 0.25). If k is 16, the die is finished.
5. Measure again at k. If the new carry is within 0.125 LSB, the die is finished.
6. Otherwise take the step measured between the two readings, reject the die if it lies outside 0.17 to 0.40 LSB a code, and correct k by the measured step, clamped to 0 to 31. A clamped code equal to the last one is not measured again.
7. Reject the die if its final carry exceeds 0.7 LSB.

A missing or garbled reading rejects the die at once. The procedure logs every reading (die, pass, code, the four currents, the carry and the decision) and ends each die with its bin and code.

| Bin | Meaning |
|---|---|
| PASS | trimmed, final carry within 0.7 LSB |
| REJECT_SPAN | the needed code lies outside 0 to 31 |
| REJECT_STEP | the measured step lies outside 0.17 to 0.40 LSB a code |
| REJECT_FINAL | the final carry exceeds 0.7 LSB |
| REJECT_READING | a reading is missing or garbled |

`make trim-seeds` runs the procedure on 200 fixed mismatch seeds at tt. On commit 6b13d3d, with both cores extracted, every one of the 200 dice passed, 73 at code 16, 122 after one pass and 5 after two, with codes from 13 to 19. The untrimmed carry read at 25 C reached 0.785 LSB (seed 101), and every trimmed carry stayed within 0.145 LSB. The step measured by a second pass ran from 0.226 to 0.306 LSB1 a code over the 127 dice that took a pass. The window of 0.17 to 0.40 is no narrower, because a move from code 16 to 15 swaps the top trim bit for the four lower bits and so carries their mismatch, and it still rejects a dead, reversed, halved or doubled step. The Production trim page in doc/ keeps that run, with the bins and the readings of every die.

## Trimming on a tester

On a tester you run the same procedure with voltage readings. Load the outputs with 100 ohm from OUTP and from OUTN to VSS, hold each code, and read the differential voltage between OUTP and OUTN. That voltage over 200 ohm is the OUTP current less half of full scale, so the steps and the carry come out exactly as from the OUTP current, and you can pass the quotient to the procedure as its current. One LSB is 200 uV, and a reading needs a resolution of 25 uV to place the carry within 0.125 LSB.

Codes reach the macro through pecarry_ctrl. Assert code_load with the code on code_in for one rising edge of clk, and the macro samples it on the rising edge that follows. Trim codes go the same way through trim_load and trim_in, and reach T0 to T4 on the next falling edge. The clock may stop once the code is sampled, because every latch of the macro holds its state with keepers. The power-up bench stops the clock after four edges and reads the output for 10 us after that.

| Event | Wait before you read |
|---|---|
| New code on D | 1 us |
| New trim code on T | 10 us |
| Power-up, supply and IREF within their ranges | 15 us |

A full-scale step settles to 0.5 LSB within 2.1 ns at every corner (settling bench in the CI run of commit 6977f3d), so the 1 us after a code change leaves a wide margin for the meter. No bench times a trim change. The trim current enters the CM12 input and moves CS2 through the equalising loop, which settles the whole bias within 7.2 us of power-up (startup bench in the same run), so 10 us is taken for a trim change too.

pecarry_ctrl resets the trim to 16 with rst_n, and the macro keeps no code of its own. Store the chosen code in your own non-volatile memory, for example fuses beside the macro, and load it through trim_load after every reset.

## Model

You can simulate the macro in a digital testbench with model/pecarry_dac.sv, a real-number SystemVerilog model with the ports of the macro and output currents in microamps. Code k of the trim adds (k - 16) times the trim step to every A2 unit. Each bit switches after a delay of its own, and its share of the output then settles through a rise of its own and a ring and a slow tail that every bit shares, each an exponential. A bit's delay is chosen so that its step leaves the same charge behind over a clock period as the transistors' do, because a small bit's current keeps a slow part after its fast onset while its bit node recovers. The parameters are read at time zero from a text file of name and value lines (the parameter PARAMS, or the plusarg +pecarry_params=FILE). The linearity bench writes such a file for every corner and mismatch sample. The ten bit weights and the trim step come from operating points of the current path. The delays and rises come from a 12.5 ns transient of the whole current path with the macro's clock buffer, ten latches, drivers and switch pairs and its output load, stepping from code 0 to 1023, in which each switch pair's own current is sensed and taken through the output pole of the load. The ring and tail come from the sum of those currents, that is the output itself. model/pecarry_tt.params holds the nominal die at tt and is written by `make model-params`. Use the file of the corner and seed you need from the linearity runs under build/signoff/pecarry/spec/linearity.

The tone bench checks the model's dynamics against the transistors. It plays a full-scale 10.16 MHz tone (13 cycles in 128 samples after 10 samples of warm-up) through the macro's inputs on the nominal die at tt and ff_hot, averages the output over each clock period, and compares the SFDR with the model's on the same codes and parameters of the same die.

## Integration

The macro is placed as one block on VDD and VSS, beside pecarry_ctrl in the digital domain. Two of its cores are drawn, and the rest of the macro is still schematic, so no LEF or footprint of the whole macro exists yet.

| Part | Drawn size | Area | Contents |
|---|---|---|---|
| pecarry_lsb | 209.44 um by 47.22 um | 9,890 um2 | A1, A11, the A1 reference, CM12 with its cascodes, dummies and the VBP1 and VBPC capacitors |
| pecarry_msb | 106.69 um by 363.27 um | 38,757 um2 | A2, the A2 reference, dummies and the TOP2 and VBPC capacitors |
| the rest (estimate) | | about 6,000 um2 | switches, latches, drivers, clock buffer, bias, OTA, trim and the VW line, from the device areas of their schematics |

The drawn areas are the figures pecarry_lsb.area_um2 and pecarry_msb.area_um2 of the two cores' sign-off in the CI run of commit 6977f3d. The whole macro is estimated at about 55,000 um2 (0.055 mm2) before the wiring between its blocks, against the plan's 0.08 mm2.

### Pins of the drawn cores

Positions are the centres of the pin labels in each core's own coordinates, in um, read from the GDS that `make layout` writes on commit d2b53bc, which later commits leave unchanged.

pecarry_lsb spans x from -12.38 to 197.06 and y from -2.84 to 44.38.

| Pin | Layer | x | y | Connects |
|---|---|---|---|---|
| VDD | metal1 | -11.0 | -2.64 | supply, with the n-wells |
| VSS | metal1 | 168.56 | -2.64 | ground of CM12 |
| VBP1 | metal3 | -10.28 | -2.64 | A1 gate line, from the A1 reference |
| VBPC | metal3 | -11.48 | -2.64 | cascode gate line, from pecarry_bias |
| TOP1 | metal1 | 132.23 | -2.64 | A11 drains and the CM12 input, with the trim current |
| X0 to X4 | metal1 | 128.63 to 131.03, 0.6 apart | -2.64 | A1 bit lines to the switch pairs |
| D1 | metal3 | 165.92 | 41.65 | M1 drain, to the OTA |
| D2 | metal3 | 196.67 | 42.85 | M2 drain, to the OTA |
| VREG | metal1 | 196.77 | 40.65 | M2c gate, from the OTA |
| TOP2 | metal1 | 196.77 | -1.64 | M2c drain, to the A2 reference |

pecarry_msb spans x from -11.17 to 95.52 and y from -48.68 to 314.59. Every pin sits on its bottom edge.

| Pin | Layer | x | y | Connects |
|---|---|---|---|---|
| VDD | metal3 | -10.67 | -48.18 | supply, with the n-wells and the capacitor plates |
| VSS | metal1 | 95.19 | -47.93 | substrate taps and the bit-line shields |
| TOP2 | metal2 | -9.77 | -48.48 | A2 gate line and reference drain, from M2c |
| VBPC | metal2 | -10.57 | -48.48 | cascode gate line, from pecarry_bias |
| X5 to X9 | metal2 | 91.39 to 94.19, 0.7 apart | -48.48 | A2 bit lines to the switch pairs |

### Reference current

IREF takes 10 uA from your reference into an NMOS diode, so the pin sits about 0.9 V above VSS. The benches feed it from an ideal 10 uA source with a 20 Mohm shunt and 0.5 pF to VSS, and the shunt takes 42 to 47 nA at the pin voltage. The table gives the pin voltage and full scale against the current that reaches IREF at each corner, from the function bench in the CI run of commit 6977f3d. If your reference has a finite output impedance, full scale moves with the pin voltage by the same ratio.

| Corner | IREF pin | Current into IREF | Full scale | Full scale over IREF |
|---|---|---|---|---|
| tt | 0.895 V | 9.955 uA | 1019.4 uA | 102.4 |
| ss_cold | 0.948 V | 9.953 uA | 1004.9 uA | 101.0 |
| ff_hot | 0.839 V | 9.958 uA | 1033.6 uA | 103.8 |
| ss_cold_low | 0.900 V | 9.955 uA | 1006.4 uA | 101.1 |

Full scale follows IREF in proportion. The pin-load bench stepped IREF by 10 % either way at tt, clocking code 0 into the latches at each step, (`make integration`, on commit dfcc3ae) and read 918.3, 1019.4 and 1120.5 uA of full scale at 9, 10 and 11 uA, with the pin at 0.867, 0.894 and 0.921 V. Only the 10 uA point is held to the rows, and the full-scale row allows 972 to 1074 uA, so with the spread over the corners your reference must stay within about 3 % of 10 uA.

### Power-up, clock and loads

The power-up bench ramps VDD, IREF and the data inputs together from 0 V over 1 us, gives four clock edges from 1.005 us and then stops the clock low. Full scale is within 0.5 LSB of its final value 5.5 to 7.2 us after the ramp ends over the four corners (startup bench in the CI run of commit 6977f3d), against the 10 us of the specification. No other order of the supply, the reference and the clock has been simulated. The clock may stop at either level, because every latch holds its state with keepers, and the output keeps the last sampled code.

| Input | Load at tt | Source in the benches |
|---|---|---|
| CLK | 2.70 fF | 100 ohm, 0.2 ns edges |
| D0 to D9 | 2.34 fF | 100 ohm, 0.2 ns edges |
| T0 to T4 | 3.45 to 4.35 fF | 100 ohm to VSS or VDD |

The loads are the larger of the clock-low and clock-high readings at 10 MHz from the pin-load bench, which reads CLK, D0, D9, T0 and T4 (`make integration`, on commit dfcc3ae).

### Supply current

The supply current with random codes at 100 MS/s is nearly constant, because the outputs always carry full scale between them. From the power bench at each corner (`make integration`, on commit dfcc3ae):

| Corner | Supply current | Power |
|---|---|---|
| tt | 1.600 mA | 2.880 mW |
| ss_cold | 1.560 mA | 2.528 mW |
| ff_hot | 1.681 mA | 3.329 mW |
| ss_cold_low | 1.563 mA | 2.531 mW |

Of this, 1.004 to 1.034 mA is the full scale that leaves through the outputs, and the rest is the bias, the references, A11, CM12, the OTA, the trim, the latches, the drivers and the clock buffer. The power row is held at tt alone, as the specification gives it.

## Plots

![DNL and INL of the model](pecarry_dnl_inl.png)

DNL and INL over 1024 codes of the real-number model, endpoint line. Worst DNL -0.624 LSB at code 256, worst INL 0.452 LSB at code 63. Trim code 14 held from 25 C and 1.8 V. Made by the linearity bench at tt, mismatch sample 1, by `make plots` on commit d2b53bc with local changes to the README and the datasheet only.

![Spectrum of the 9.9 MHz tone](pecarry_spectrum.png)

Spectrum of the real-number model's output for a full-scale 9.9 MHz tone, 99 cycles in 1000 samples at 100 MS/s with a rectangular window, bins 1 to 500. SFDR 70.3 dBc, largest spur at 49.5 MHz. Trim code 14 held from 25 C and 1.8 V. Made by the linearity bench at tt, mismatch sample 1, by `make plots` on commit d2b53bc with local changes to the README and the datasheet only.

![Full-scale step](pecarry_settling.png)

Full-scale step from code 0 to 1023 after four full-scale toggles, differential output into 100 ohm per side and its error from the final value with the 0.5 LSB band. Settles in 1.60 ns. Made by the settling bench at tt with pecarry_lsb and pecarry_msb from their extracted layouts and the other blocks from their schematics, by `make plots` on commit d2b53bc with local changes to the README and the datasheet only.

![LSB core layout](pecarry_lsb_layout.png)

Layout of the LSB core pecarry_lsb (209.44 um by 47.22 um), every level shown. The unit array is on the left and CM12 with M1c and M2c on the right. Drawn from the GDS of `make layout` by `make plots` on commit d2b53bc.

![A2 array layout](pecarry_msb_layout.png)

Layout of the A2 array pecarry_msb (106.69 um by 363.27 um), every level shown, with the reference cascodes in the strips at the top and bottom. Drawn from the GDS of `make layout` by `make plots` on commit d2b53bc, and rendered again with its longer side at 1280 pixels.

`make plots` makes the pictures with tcl/plots.tcl and layout/render_png.py from one linearity run (two mismatch samples at tt, of which the plots take sample 1), one settling run at tt and the layouts in build/layout.

## Limitations

The LSB core and the A2 array are drawn, and every bench simulates both from their extraction. The bias, the OTA, the trim, the switch pairs with the VW line, the latches, the drivers and the clock buffer are still simulated from their schematics with junction areas and estimated wire loads. The extraction holds capacitance only, so the resistance of the CM12 source straps is a hand estimate of 0.27 ohm (about 0.007 LSB of carry). ngspice has no periodic noise analysis, and no noise figure is given.

The trim's 17 A1-type sources and its zero point are not drawn, so their match to A1 rests on placement outside the common-centroid array of the LSB core. The VBPC line of the A2 array has only the generator's smallest plate over each unit, 1.62 pF in all, because VBPC starts up through the 4 uA of the bias and each picofarad on it lengthened power-up by about 0.5 us in scratch runs of the startup bench at tt (see the Design notes). Power-up takes 5.5 to 7.2 us with both cores drawn (CI run of commit 6977f3d), against at most 5.05 us with the A2 array on its schematic (CI run of commit 02ed064), inside the 10 us of the specification. The glitch area rose from 0.08 to 0.14 pV s in that earlier run to 0.32 to 0.41 pV s with both cores extracted, against a limit of 1.0 pV s.

The A2 reference sources sit -9.51 to +9.99 mV of Vds from the unit sources over the four corners (headroom bench in the CI run of commit 6977f3d). The part that the 25 C trim can't remove moves the trimmed carry by a few hundredths of an LSB. The model lacks the dynamic spur of the bit nodes, and its SFDR stays within 1.93 dB of the transistors' at tt and 0.31 dB at ff_hot.

The model has no feedthrough term. Before a large step the transistors' output moves the wrong way for about 0.1 ns, by about 6 % of a full-scale step (6.5 % in the step deck of tt seed 1 in the CI run of commit d3d6e1f, before the cores were redrawn), as the switch gates couple into the outputs. The 9.9 MHz SFDR of the stretch row comes from the model at every corner and seed, while the transistor SFDR is measured on the tone bench on the nominal die alone, at tt and ff_hot. The glitch row runs without mismatch.
