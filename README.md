# Pecarry

Pecarry is a 10-bit, 100 MS/s binary-weighted current-steering DAC hard macro for SKY130 with a production trim of its major carry. It sets the droop-detector threshold and the adaptive-clock reference beside a processor core. Full scale is 1.023 mA into 100 ohm per side, so one LSB is 1 uA, or 200 uV differential. The supply is 1.8 V plus or minus 10 % from -40 to 110 C.

The five LSBs come from array A1 of 1 uA units (CS1). The five MSBs come from array A2 of 32 uA units (CS2). CS2 is the total of A11, an always-on replica of 32 A1 units, copied by the cascoded mirror CM12 whose drains an OTA holds equal. A 5-bit trim current added to CS2 corrects the major carry in steps of 0.25 LSB.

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
```

## Getting started

You need the tools listed under Tools, with sky130A in $PDK_ROOT. From the top of the repository, run `make`. It draws the LSB core and the A2 array with Magic (a few seconds, one line of output for each), runs the whole DAC at 100 MS/s at tt with the function bench (about two minutes of one core), and runs the linearity bench on the nominal die at tt (about half a minute), which trims the die at 25 C and 1.8 V and measures the carry. It then prints a table of every row that the two runs judged, with its value, unit, limit and status, followed by every figure that they printed.

Each run keeps its folder under build/main: function/ and trim/ hold the decks, the ngspice logs and signoff's table.md and values.csv, and function.log and trim.log hold what `signoff sim` printed. Magic's own messages go to build/pecarry_lsb_layout.log and build/pecarry_msb_layout.log. At tt you should see function_tt and function met with a settled error of a few hundredths of an LSB, a full scale near 1019 uA, a trim code of 16 and a major carry within a few hundredths of an LSB before and after trim. A row shown as missed, or a run that prints no figure, means that the tools or the kit are not set up as described below.

To work on one bench, run it alone at one corner, for example `signoff sim signoff/pecarry.toml settling --corner ss_cold_low`, and read its folder under build/. Only `signoff run` on a configuration, as `make check` does, signs the design off.

## Results

The figures below are the worst over the corners and mismatch seeds of each row, as printed by `signoff run` on signoff/pecarry_lsb.toml, signoff/pecarry_msb.toml and signoff/pecarry.toml in the CI run of commit 6977f3d (.ci/run on a clean clone). pecarry_lsb and pecarry_msb ended SIGNOFF PASS. Every row of pecarry was met, and its faults group caught two of its three planted faults. The third, an A2 unit at half length, was planted in the schematic of the A2 array, which the whole-DAC benches no longer simulate, and it is now planted in both the drawing and the schematic. The CI run of commit eeeb51b, with that fault moved and no other change to the design, printed the same figures for every row, caught all three faults and ended SIGNOFF PASS for all three configurations of the 10-bit macro. The corners are tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C, high passives), ff_hot (1.98 V, 110 C, low passives) and the project's own ss_cold_low (ss, 1.62 V, -40 C, low passives). Rows under mismatch run ten fixed seeds at each of their corners. The LSB core pecarry_lsb (A1, A11, the A1 reference, CM12 and their decoupling) and the A2 array pecarry_msb are simulated from their extracted layouts in every row. The bias, the OTA, the trim, the switch pairs, the latches, the drivers and the clock buffer are simulated from their schematics with junction areas and estimated wire loads. The Run column names the bench, and "(model)" marks the rows that the real-number model measures with its parameters from the transistors at the same corner and seed.

| Row | Worst | Where | Limit | Run |
|---|---|---|---|---|
| Whole DAC at 100 MS/s, settled error from the endpoint line (function_tt, function) | 0.062 LSB | ff_hot | at most 1.0 LSB | function |
| Full-scale current from codes 0 and 1023 (full_scale, the project's own row) | 1004.9 to 1033.6 uA | | 972 to 1074 uA | function |
| Spread of code 0 over its twelve visits (memory, the project's own row) | 0.019 LSB | ff_hot | at most 0.1 LSB | function |
| Power-up settling after the 1 us ramp (startup) | 7.245 us | ss_cold | at most 10 us | startup |
| Full scale after power-up, from its own operating point (startup_full_scale, the project's own row) | 1004.9 to 1033.6 uA | | 972 to 1074 uA | startup |
| Major-carry DNL after trim, ten seeds (dnl_carry_trimmed) | 0.206 LSB | ss_cold, seed 5 | at most 0.7 LSB | linearity |
| The same on the LSB core's own configuration (pecarry_lsb) | 0.224 LSB | ss_cold, seed 8 | at most 0.7 LSB | linearity |
| The same on the A2 array's own configuration (pecarry_msb) | 0.156 LSB | ff_hot, seed 6 | at most 0.7 LSB | linearity |
| The same at 1.62 V and 110 C in each process (dnl_carry_trimmed_hot_low, the project's own row) | 0.213 LSB | tt, seed 7 | at most 0.7 LSB | linearity |
| The same at ss_cold_low (dnl_carry_trimmed_low, the project's own row) | 0.192 LSB | ss_cold_low, seed 5 | at most 0.7 LSB | linearity |
| Major-carry DNL before trim, ten seeds (dnl_carry_untrimmed, stretch) | 0.520 LSB | ss_cold, seed 1 | at most 1.0 LSB | linearity |
| Full-scale step settling to 0.5 LSB after four full-scale toggles (settling) | 2.035 ns | ff_hot | at most 6.0 ns | settling |
| Output error under a 50 mV, 10 MHz sine on VDD (supply_ripple) | 0.361 LSB | ss_cold_low | at most 0.5 LSB | ripple |
| The same sine on VSS against the load ground (vss_ripple, the project's own row) | 0.328 LSB | ss_cold_low | at most 0.5 LSB | ripple |
| Glitch area of the major carry, 511 to 512 and back at 100 MS/s (glitch, the project's own row) | 0.406 pV s | tt | at most 1.0 pV s | glitch |
| Smallest Vds - Vdsat of the current path at codes 0 and 1023 (headroom, the project's own row) | 0.0586 V | ff_hot | at least 0.05 V | headroom |
| Phase margin of the CS2 equalising loop (ota_phase_margin) | 82.66 deg | ss_cold_low | at least 55 deg | ota_stb |
| Power with random codes at 100 MS/s (power, tt only) | 2.879 mW | tt | at most 5.0 mW | power |
| SFDR of a 10.16 MHz full-scale tone averaged over each clock period, nominal die (sfdr_transistors, the project's own row, tt and ff_hot) | 70.02 dBc | ff_hot | at least 60 dBc | tone |
| The model's SFDR on the same tone and die against the transistors' (sfdr_model_agreement, the project's own row) | 1.93 dB | tt | at most 3.0 dB | tone (model) |
| The transistor record less the static record of the same codes (dynamic_spur, the project's own row) | -75.80 dBc | ff_hot | at most -74 dBc | tone |
| INL over all 1024 codes after trim, ten seeds (inl_trimmed) | 0.502 LSB | ss_cold, seed 1 | at most 1.0 LSB | linearity (model) |
| Model against transistors on the carry before trim (model_carry_agreement) | 0.006 LSB | ff_hot, seed 2 | at most 0.2 LSB | linearity (model) |
| SFDR of a 9.9 MHz full-scale tone (sfdr, stretch, not met) | 56.38 dBc | ss_cold, seed 8 | at least 60 dBc | linearity (model) |
| Failed checks of the register logic's testbench around the model (logic_bench) | 0 | | 0 | logic_bench |
| Outputs of the register logic unknown after reset (logic_reset) | 0 | | 0 | logic_reset |
| Routing violations of the register logic in the stock flow (logic_route) | 0 | | 0 | logic_flow |
| Worst setup or hold slack with a 5 % derate (logic_slack_slow, logic_slack_fast) | 0.822 ns slow, 0.295 ns fast | | at least 0 ns | logic_flow |

The stretch SFDR row of the model reads 56.38 to 77.29 dBc over its 30 runs, with 4 below its limit. It gates nothing. The headroom figure is set by the A2 reference sources at ff_hot, and CM12 keeps 0.075 V or more at every corner since M1c was widened. Both drawn cores pass both DRC decks with no error and match their schematics in LVS. The LSB core measures 209.44 um by 47.22 um (9,890 um2) and the A2 array 106.69 um by 363.27 um (38,757 um2), the figures pecarry_lsb.area_um2 and pecarry_msb.area_um2 of their sign-off, and pictures of both are kept in doc/. The crossings outside CI are on the Crossings page in doc/, which `make crossings` writes on an earlier commit. signoff/pending lists the trim units that are not drawn and the open rows and parts of Pecarry12 (below). The datasheet in doc/ gives the pins, the operating conditions, these figures, the trim procedure, the tester's readings, the Integration section for placing the macro, and the main plots.

## Pecarry12

Pecarry12 is the 12-bit version of the macro, with the same supply, temperature range, IREF, clock and output loads. Full scale is 4095 x 0.25 uA = 1023.75 uA per side, so one LSB (LSB12) is 0.25 uA, or 50 uV differential. The bits split 4 + 4 + 4 over three arrays. Each array's unit current is the total of an always-on replica of the array below, copied by a cascoded NMOS mirror whose drains an OTA holds equal. TS trims the CS3 scale at the 255 to 256 carry, and T9, T10 and T11 trim the weights of bits 9, 10 and 11 at their carries, each under the cascode of one A3 unit of its bit. Every trim steps 0.25 LSB12 a code.

```
 IREF 10 uA -> [pecarry12_bias] --VBPC, VH------------------------------------+
 [pecarry12_lsb: A1 15 x 0.25 uA (bits 0-3), A11 16 units, A1 ref 32 uA, CM12] |
   A11 4 uA -> TOP1, OTA1 holds CM12's drains, 1:24 -> 96 uA -> TOP2           |
 [pecarry12_mid: A2 15 x 4 uA (bits 4-7), A22 16 units, A2 ref 24 units, CM23] |
   A22 64 uA -> TOP3 <- TS, (k - 16) x 0.0625 uA, T0 to T4                     |
   OTA2 holds CM23's drains, 1:2 -> 128 uA -> TOP4                             |
 [pecarry12_msb: A3 15 x 64 uA (bits 8-11), A3 ref 2 units, dummies]           |
   S9, S10, S11 <- T9 (T5-T9), T10 (T10-T14), T11 (T15-T20) [pecarry12_trim]   |
   X0..X11 -> [pecarry_switch] x12 -> OUTP / OUTN                              |
 CLK -> [pecarry_clkbuf] -> [pecarry_latch] x12 <- D0..D11                     |
                            -> [pecarry_driver] x12 (VSS / VH) <---------------+
```

The OTA, switch, latch, driver and clock buffer are the 10-bit blocks, with each bit taking the slice of the 10-bit bit of the same current. The trim codes are TS, T9 and T10 at 16 and T11 at 32 for zero. signoff/pecarry12.toml runs the benches in benches/pecarry12/, and `signoff sim signoff/pecarry12.toml BENCH --corner tt` runs one of them. The linearity bench reads the twelve bit weights from operating points of the static current path with the macro's own drivers and switches, trims the die at 25 C and 1.8 V by the four-trim rules of tcl/trim12.tcl, and prints every carry before and after trim at the corner.

Every block is simulated from its schematic with junction areas and estimated wire loads, because no Pecarry12 core is drawn yet. The figures below are the worst over the corners (tt, ss_cold, ff_hot and ss_cold_low) and the ten fixed seeds of each row, from `signoff run signoff/pecarry12.toml` in the CI run of commit 7d6ba5c (.ci/run on a clean clone with TERM unset and HOME empty, 1943 s). That run ended SIGNOFF OPEN, with every failure on the pending list.

| Row | Worst | Where | Limit | Status |
|---|---|---|---|---|
| Whole DAC at 100 MS/s, settled error from the endpoint line (function_tt) | 0.187 LSB12 | tt | at most 1.0 | met |
| The same at every corner (function) | 0.529 LSB12 | ss_cold_low | at most 1.0 | met |
| Full scale from codes 0 and 4095 (full_scale, the project's own row) | 1001.9 to 1053.3 uA | | 972.6 to 1074.9 uA | met |
| Spread of code 0 over its nine visits (memory, the project's own row) | 0.124 LSB12 | ff_hot | at most 0.2 | met |
| Power-up settling after the 1 us ramp (startup) | 7.30 us | ss_cold | at most 10 | met |
| Full-scale step settling to 0.5 LSB12 after four toggles (settling) | 4.60 ns | ss_cold | at most 6.0 | met |
| Glitch area of the major carry, 2047 to 2048 and back (glitch, the project's own row) | 0.159 pV s | tt | at most 1.0 | met |
| Phase margin, the lower of the two loops (ota_phase_margin) | 81.3 deg | ss_cold_low | at least 55 | met |
| Phase margin of the CS3 loop (cs3_phase_margin, the project's own row) | 82.9 deg | ss_cold_low | at least 55 | met |
| Power with random codes at 100 MS/s (power, tt only) | 3.59 mW | tt | at most 5.0 | met |
| Major-carry DNL after trim, ten seeds (dnl_carry_trimmed) | 0.683 LSB12 | ss_cold, seed 2 | at most 0.7 | met |
| Every carry of A1, A2 and A3 after trim (carries_trimmed, the project's own row) | 0.683 LSB12 | ss_cold, seed 2 | at most 0.7 | met |
| Major-carry DNL after trim at ss_cold_low (dnl_carry_trimmed_low, the project's own row) | 0.447 LSB12 | seed 1 | at most 0.7 | met |
| Major-carry DNL after trim at 1.62 V and 110 C (dnl_carry_trimmed_hot_low, the project's own row) | 0.989 LSB12 | tt, seed 2 | at most 0.7 | not met, pending |
| Major-carry DNL before trim (dnl_carry_untrimmed, stretch) | 3.97 LSB12 | ss_cold, seed 2 | at most 1.0 | missed, gates nothing |
| Output error under a 50 mV, 10 MHz sine on VDD (supply_ripple) | 1.23 LSB12 | ss_cold_low | at most 0.5 | not met, pending |
| The same sine on VSS (vss_ripple, the project's own row) | 1.35 LSB12 | ff_hot | at most 0.5 | not met, pending |
| Smallest Vds - Vdsat of the current path, codes 0 and 4095 (headroom, the project's own row) | -0.008 V | ff_hot | at least 0.05 | not met, pending |
| INL after trim, model agreement and SFDR (inl_trimmed, model_carry_agreement, sfdr) | | | | not measured, the model is not built yet |
| Register logic rows (logic_bench, logic_reset, logic_route, logic_slack_slow, logic_slack_fast) | | | | not measured, the 12-bit logic is not built yet |

The planted fault, an A22 replica one unit short, fails function_tt as it must. The headroom figure is set by the input devices of CM12 and CM23, and the bench prints the on switches apart (bit 0 sits 0.166 V inside triode at ff_hot while its cascode sets the current, as in the 10-bit). The untrimmed major carry has the spread the plan expects from A3 unit mismatch, and the trims bring every seed inside 0.7 LSB12 at the three locked corners and at ss_cold_low, but not at 1.62 V and 110 C, where the untrimmed error drifts too far from its 25 C value. signoff/pending lists these rows with their figures, and also the parts not built yet: the drawn cores, the model, the tester-style production procedure, the logic at 12 bits and the datasheet section.

## Commands

| Command | What it does |
|---|---|
| `make` | runs the whole DAC at 100 MS/s at tt (function bench) and the trim of the nominal die (linearity bench without mismatch), then prints their rows with units and limits, and every figure, as a table |
| `make layout` | draws the LSB core and the A2 array with their Magic scripts into build/layout/pecarry_lsb.gds and build/layout/pecarry_msb.gds, keeps Magic's messages in build/CORE_layout.log and prints one line a core with its DRC count |
| `make layout-variant` | draws the LSB core from the placement table in VARIANT_TABLE (default tests/cases/lsb_placement_reordered.txt, with tests/cases/lsb_placement_wide.txt as a wider one) into build/variant and prints its DRC count, outside the product. With VARIANT_CAPS (tests/cases/lsb_placement_wide.caps.spice for the wide table) it also adds capacitor lines to the copy of the schematic there. `signoff run tests/cases/lsb_variant_reordered.toml --only drawn` (or lsb_variant_wide.toml) then runs DRC, LVS and extraction on the variant |
| `make check` | runs the Tcl tests, builds the layout, then `signoff run` on signoff/pecarry_lsb.toml, signoff/pecarry_msb.toml, signoff/pecarry.toml and signoff/pecarry12.toml, then prints signoff/pending |
| `make crossings` | runs eight benches once at ss_cold_low and at each crossing outside CI and writes the Crossings page in doc/, naming the commit |
| `make logic` | runs the reset test and the testbench of pecarry_ctrl in Icarus, and takes pecarry_ctrl through the stock OpenROAD flow into build/flow (about 2.5 minutes) |
| `make model-params` | runs the linearity bench on the nominal die at tt and writes model/pecarry_tt.params, the model parameters that the logic testbench reads |
| `make plots` | runs the linearity bench (two seeds at tt) and the settling bench at tt, then draws the datasheet plots and a picture of each drawn core into doc/ with gnuplot and KLayout |
| `make integration` | runs the pin-load bench at tt and the power bench at every corner into build/integration and prints their figures, the figures of the datasheet's Integration section, outside CI |
| `make trim-seeds` | runs the production trim procedure at 25 C and 1.8 V on 200 fixed mismatch seeds at tt (about 7 minutes of CPU, 3 minutes on 3 cores) and writes doc/trim_seeds.md with the dice counted by bin and every rejected or missed seed listed, naming the commit |

## Tools

The project needs ngspice 45, tclsh 8.6 with tcllib, Magic with sky130A in $PDK_ROOT, Icarus Verilog 13, OpenROAD-flow-scripts in $FLOW_HOME (with OpenROAD and Yosys), and `signoff`, the sign-off command installed on the machine. `make plots` also needs gnuplot (the Debian package gnuplot-nox) and KLayout's Python module in $PYTHON_EXE. Only the last line SIGNOFF PASS of `signoff run` means signed off. SIGNOFF OPEN means that every failure is on the pending list.
