# Design notes

These notes keep each design failure met while Pecarry was built, with its cause and the fix that was taken. Figures come from `signoff sim` runs on the schematic at the corner named, with the bench named where it is one of the project's, unless a note names another run. The first four failures were met before the benches took their present form, and their figures are from those earlier runs.

## Operating point of the whole DAC did not converge

The first whole-DAC operating point failed and ngspice fell back to a transient operating point. The wire-load capacitors of pecarry_switch were tied to a node named VSS that was not a port, so that node floated inside every switch pair. The switch pair now has a VSS port, and the top level and the benches connect it.

## Trim steering switches lost current at ff_hot

At ff_hot the carry moved by about 3.7 uA with the trim code. The steering PMOS of pecarry_trim had its n-well on its source node, so when the switch turned toward TOP1 the well junction was forward-biased and leaked into TOP1. The steering devices now have their bodies on VDD and are 4 um wide to keep their on resistance low despite the body effect.

## Off-level rail VH came out far too low

VH sat near the bit nodes instead of about 0.2 V above them, so the off switches were barely off. The replica resistor of the VH generator had been sized for a sheet resistance several times that of res_high_po in this kit. The resistor was made 66 um long, about 60 kohm, for 0.24 V of off margin at 4 uA. It was lengthened again for settling at ff_hot, as described below.

## Linearity bench reported a 2 uA carry that was not there

The DC sweeps of the linearity bench first showed carry errors of about 2 uA that changed with the solver's step. At the default reltol of 1e-3, the solution of a 1 mA output is allowed to move by about 1 uA, the size of one LSB. The linearity bench runs its DC points at reltol 1e-6, and the results no longer depend on the order of the points.

## Phase margin of a loop with swapped inputs read as a pass

With the OTA inputs swapped in the analog core, the loop becomes positive feedback, and ngspice's continuous phase of a negative return ratio starts near +180 deg. The margin formula of the ota_stb bench, 180 deg plus the phase at unity gain, would then read about 257 deg and pass. This was found by working the case through the bench before the fault was planted, not from a run. The bench now takes the phase a turn lower when it starts above 90 deg, so a return ratio that is negative at low frequency gives a negative margin. With the planted fault the ota_stb bench prints -102.6 deg at tt.

## Full-scale step settled too slowly at ff_hot

The first run of the settling bench at ff_hot took 6.55 ns against the 6 ns of the specification, while tt and ss_cold settled in under 3 ns. The switching itself was quick, and the excess was a tail. A full-scale step pulled the off-level rail VH down by about 80 mV, and VH recovered with a time constant of about 9.5 ns. While it was low, the off margin of the bit 5 to 9 switches fell from 0.225 V to 0.145 V, and the leakage of those lvt switches held the output about 140 uV short at 5 ns. The VH replica resistor was lengthened from 66 um to 100 um. A scratch copy of the ota_stb bench that also printed VH at code 1023 gave 0.667 V before and 0.785 V after at ff_hot, 0.34 V above bit node 9. The settling bench at ff_hot now gives 2.43 ns. At ss_cold the same scratch run gave VH 0.851 V before and 0.870 V after, because the VH generator runs out of headroom there. That is harmless, because the lvt threshold is 0.69 V at ss_cold.

## Slow tail seen only at the default solver tolerance

The first drafts of the startup bench, at tt and the default reltol of 1e-3, showed a tail of about 0.6 LSB that lasted 2 us after code 1023 was loaded, and the A1 gate line VBP1 drifted by 0.5 mV during it. A 2.5 us scratch run of the whole DAC at tt (signoff sim, reltol 1e-4, every bias line saved) showed no such tail. The output stayed within 0.1 uV of its final value from 115 ns after the step, and VBP1 moved by at most 10 uV. A tolerance of 1e-3 on a gate line near 0.8 V is of the order of a millivolt, which is about 0.5 LSB at full scale, so a bench that resolves 100 uV must tighten it. The two runs also differed in how code 1023 was loaded, so the tail is taken to be numerical without a run that separates the two causes. The function and startup benches now run at reltol 1e-4, as the settling and ripple benches do, and at 1e-4 the held run of the startup bench moves by less than its 5 uV limit between 4 and 5 us at every corner.

## Output followed the off-level rail for 10 ns after large steps

On the first circuit, code 0 read differently on each of its twelve visits in the function bench, and the spread grew with the size of the step before it. The path from VH to the outputs is the overlap capacitance of the off switches. Every off gate sits on VH, so while VH recovers from a droop, its slope is coupled through gate-to-drain overlap onto the off-side output and through gate-to-source overlap onto the bit node, which the on switch passes to the other output. The error tracks dVH/dt, about 0.085 LSB per mV/ns in these runs, and not the level of VH.

Four scratch copies of the function bench at tt (`signoff sim` on a configuration under build/) separated the causes. With the VH sink xmn6 fed from its own ideal gate voltage, the code-0 spread stayed at 0.477 LSB, so coupling into the input mirror was not the path. With VH held by an ideal source, it fell to 0.0035 LSB. The follower ran at 20 uA, so its small-signal time constant on the 4 pF rail was near 7 ns. Its gate line vgh, a replica node of about 100 kohm, was also pulled down through the follower's gate-source capacitance and recovered slowly. With the follower at 60 uA and 2 pF on vgh the spread was 0.035 LSB, and at 120 uA it was 0.011 LSB.

The follower now runs at 200 uA with 2 pF from vgh to VSS, and its sink is cascoded so that VH steps stay off the mirror gates. A copy of the function bench at tt that also saves VH shows a 52 mV droop recovering with a time constant near 1.3 ns, the code-0 spread at 0.019 LSB and the worst error at 0.020 LSB. In `signoff run signoff/pecarry.toml`, with the LSB core extracted, the memory row reads 0.027 LSB at tt, 0.025 at ss_cold, 0.043 at ff_hot and 0.022 at ss_cold_low.

## Settling slowed to 7.9 ns once the steps came back to back

The settling bench now toggles full scale four times at 100 MS/s before each measured step. On the circuit with the 20 uA follower this gave 7.89 ns at tt, because VH had not recovered from one step before the next. With the follower at 100 uA the settling bench gave 4.03 ns at tt, 4.08 ns at ss_cold, 3.99 ns at ff_hot and 4.17 ns at ss_cold_low, and with 200 uA 3.48 ns at tt and ff_hot (`signoff sim`, schematic). With the LSB core extracted, `signoff run signoff/pecarry.toml` gives 3.12 ns at tt, 3.37 at ss_cold, 2.72 at ff_hot and 3.44 at ss_cold_low. What is left after 3 ns is the VH recovery seen through the off switches.

## A11 cascodes in triode hot at low supply

At 1.62 V and 110 C, TOP1 sat at 0.89 V, because M1 ran at a W/L of 2 with a Vdsat near 0.4 V hot. That left the A11 cascodes 0.13 V inside triode (scratch operating point, ff, 1.62 V, 110 C). M1 and the M2 units are now 40 um by 5 um, the same area at four times the W/L. TOP1 fell to 0.675 V, and the A11 cascodes keep 0.104 V above Vdsat and the trim's bit-4 cascode 0.118 V at ff, 1.62 V and 110 C. The ratio sigma of the mirror rises from about 0.13 % to 0.23 %, which the 25 C trim removes.

## Trim zero point drifted with the NMOS sink

The trim offset of 4 uA came from an NMOS sink mirrored off IREF, while the trim steps come from A1 units. The two track only through the bias chain, and the sink sat in triode. The offset is now four A1 units mirrored 1:1 by NMOS devices at M1's current density, so the diode's Vds equals TOP1 at every corner. With the OTA load change below, the nominal die's untrimmed carry from the linearity bench with no mismatch is 0.012 LSB at tt, 0.030 at ss_cold, 0.066 at ff_hot and 0.030 at ss_cold_low, and 0.011, 0.004 and 0.042 LSB at 1.62 V and 110 C in tt, ss and ff.

## Bias sinks in triode

The input diode was self-cascoded, with the cascode gates on the mirror gate line. The sink's margin is then the threshold difference between the standard and lvt devices, less the cascode's overdrive and body effect, which came to -0.02 to -0.04 V. A res_high_po resistor of about 18 kohm now carries the input current between the cascode gates and the mirror gates, 0.16 to 0.19 V, so every cascoded sink sits 0.11 to 0.17 V above Vdsat (scratch operating points at tt, ss_cold, ff_hot and ff at 1.62 V and 110 C). The IREF pin moves up to about 0.9 V.

## Hot carry moved with the OTA's systematic offset

After the CM12 resize, the linearity bench with no mismatch gave a carry of 0.12 LSB at ff_hot. M1 and M2 sit at the edge of saturation, so the 2 mV that the OTA left between D1 and D2 at ff_hot moved the copy ratio. The offset came from the load mirror, whose diode sat 0.2 V above VREG. The loads are now 6 um wide instead of 2 um, and the hot carry fell to 0.066 LSB.

## Supply ripple reached the outputs mainly through CS2

The ripple bench gave 0.43 LSB at ss_cold on the first circuit. An AC run at 10 MHz of the analog core and switches at code 1023 (a scratch bench, within 10 % of the transient figure) showed that most of the error was A2 current, through the CS2 generator. TOP2 follows VDD, so M2c's gate-drain overlap couples the whole supply ripple into VREG, and D2 follows VREG. TOP1 also carries the ripple that A11's drains inject. Narrowing the A2 cascodes from 40 um to 16 um reduced the bit-node capacitance to VDD, but a further cut to 8 um raised the AC figure from 0.33 to 0.43 LSB, because that path partly cancels the others, so 16 um was kept. The OTA compensation capacitor went from 1.5 pF to 4 pF, TOP1 got 2 pF to VSS, and VBPC got a second capacitor to VDD. On the schematic, with the follower still at 100 uA, the ripple bench then gave 0.289 LSB at ss_cold, 0.199 at tt and 0.155 at ff_hot. With the LSB core extracted, `signoff run signoff/pecarry.toml` gives 0.236 LSB at tt, 0.340 at ss_cold, 0.184 at ff_hot and 0.350 at ss_cold_low. The extraction adds about 20 fF from TOP1 to VDD and couples VBP1 to the bit lines, and VBP1 then moves about 0.45 mV against VDD instead of 0.1 mV. The phase margin of the CS2 loop rose to 84 to 85 deg, with its unity-gain frequency at 1.7 MHz.

## Decoupling capacitors over the bit lines

The first layout of the LSB core put one 30 um by 30 um cap_mim_m3_1 on each gate line over the unit array. Its VDD plate then lay over the drain tracks, and the extraction gave 14.9 fF from X4 to VDD and 3.05 fF from X0, which supply ripple turns into output error. Each gate line now has three 30 um by 10 um capacitors of the same total area, each over one pair of unit rows and clear of the track channels. X4 to VDD fell to 7.96 fF and X0 to 0.88 fF (`signoff extract signoff/pecarry_lsb.toml pecarry_lsb`).

## M2c has no bin in the binned models

M2c at 200 um gives "could not find a valid modelname" with the binned models of sky130.lib.spice, with or without nf. It runs with the continuous models that signoff uses, which is how every bench of the project simulates it. A deck of your own that loads the binned library will stop at this device.

## Model stayed at zero output in Icarus

The first model run wrote zero for every code. Two Icarus traps caused it. `$isunknown` returned 1 on fully known vectors, so the block that moves the output never ran, and a module signal named like a function argument (`code`) left the `always @(code or T)` block asleep. The model now tests for X with a reduction XOR and keeps its latched code under its own name, and tests/model.test reads a code step of a known size out of the model.

## Ring term of the step fit overstated the overshoot at ss_cold

At ss_cold the bit-9 slice overshoots by about 20 uA at 1.3 ns after the edge and then settles with a time constant of 0.215 ns. The first fit anchored the ring term to the late envelope at the delay, which gave a ring fraction near -1.0, a model peak of 45 uA, and a model step 0.1 ns early. A least-squares amplitude over the whole step fitted the rise instead and left the late envelope short by 5 uA at 1.6 ns. The fit now keeps the envelope anchor and then moves the delay until the model crosses half the step when the transistors do. Refitted on the slice waveform saved by a scratch linearity run at ss_cold (sample 1), the model then tracks the transistors within 0.25 uA from 1.6 ns on, with a peak of 35 uA against 20 uA. The settled readings that the rows use are not affected.

## Function and power runs held to 20 ps steps

In CI the function runs (about 550 s each) and the power run (694 s) lay end to end on the critical path, and .ci/run took 29 minutes against a target of 30 (it then failed at its last step, because `make check` printed the empty pending list with a grep that found no line). Both decks gave tran a print step of 20 ps and no maximum step, and ngspice then takes the print step as its largest internal step, so a 645 ns record needed at least 32,000 points between edges where nothing moves. Both decks now allow steps up to 100 ps and leave the edges to the truncation-error control. In scratch copies of the decks, power at tt gave 2.8565 mW in 220 s (2.8566 mW in 694 s before), and function gave the same worst error and code-0 spread at tt and ss_cold_low to the printed digits, and at ff_hot 0.12748 and 0.04297 LSB against 0.12762 and 0.04347 LSB, in 196 to 209 s a corner. The CI run of commit 13b9a90 then took 997 s in all.

## Per-bit tails of the model read the full-scale step as the small bits' own

The first per-bit model fitted each bit's whole step response (delay, rise, ring and tail) to that bit's own switch current in the step from code 0 to 1023. Bit 0 came out with a tail of 10 % over 4.9 ns and bits 1 to 3 with tails of 1 to 4 %. Those tails are the recovery of VH, the bit nodes and the gate lines after the full-scale step, which a small bit does not cause by itself. The model's ramps read each code 9.9 ns after its edge, so the tails raised inl_trimmed at tt from 0.185 to 0.211 LSB and model_error_lsb from 0.0002 to 0.015 LSB (`signoff sim signoff/pecarry.toml linearity --corner tt --samples 2`). Each bit now takes its delay and rise from its own current, and every bit shares the ring and tail fitted to the whole output, which brought both figures back to 0.185 and 0.0002 LSB in the same run.

## Icarus read no per-bit parameter names

The model first split names such as bit3_rise_ns with `$sscanf(name, "bit%d_%s", ...)`, which Icarus 13 never matched, so every per-bit entry was reported as unknown. The model now takes the bit from the fourth character and the field from the sixth on.

## Ground ripple with the supply riding on VSS hid the ground path

The first VSS case of the ripple bench moved the macro's ground with the supply source sitting on it, so VDD moved with VSS and only the ground between the macro and its loads rippled. It gave 0.051 LSB at tt, a quarter of the VDD case. With VDD held to the load ground and the sine on VSS alone, as on a die whose ground bounces under a stiff supply, the error is 0.224 LSB at tt and 0.352 LSB at ss_cold_low (`signoff sim signoff/pecarry.toml ripple`), and the row holds that case.

## Latch output fell later than it rose

At ss_cold_low the latch's Q fell 13 ps after it would have risen (4 ps at tt), so bit 9 and bits 0 to 8 were skewed in opposite senses in the two carry directions, and 512 to 511 gave 2.98 pV s against 0.28 pV s the other way (glitch bench). The slave node was fed from masterb, an inverter also loaded by the master keeper, and slaveb from master itself. Feeding slaveb from a copy of the masterb inverter made it worse (16 ps), because masterb still carried the keeper. Each slave node now has an unloaded inverter of its own, and rise and fall agree within about 1 ps at every corner.

## Top bits switched late behind their heavier driver inputs

Q9 came 20 to 30 ps after the other latches and Q8 about 12 ps, because the bit-9 driver input is 15.4 um of gate. Scaling only the latch output inverters (2.5 times on bit 9) made Q9 30 ps later still, because the slave node slowed. The latch's size parameter now scales the slave drive, the pass gates and the outputs together, at 1.9 for bit 9 and 1.4 for bit 8, which brings Q8 and Q9 within about 0.5 ps of the other bits at tt.

## Aligned gates still left bit 9's current early

With every gate crossing aligned, the glitch area was still 1.16 and -1.11 pV s at tt, because each bit's current lags its gate crossing by the time its bit node takes to recover from the make-before-break dip, and that time grows as the bit current shrinks. Against bit 9 at tt the lag is 2, 5, 11 and 20 ps for bits 8, 7, 6 and 5, and 36 to 62 ps for bits 0 to 4 in the LSB core. Oversizing the drivers of bits 5 to 7 gave 0.10 pV s at tt but 0.53 at ss_cold_low and 0.72 at ff_hot, and weakening their VH pull-ups moved bit 5 by 48 ps at ss_cold_low, so both were dropped. The driver's pre parameter now widens only its predrive, which gives a lead that is nearly the same at every corner, and bits 0 to 7 lead bit 9 at their gates by 57 ps (bit 0) to 9 ps (bit 7) at tt. Bits 0 to 4 moved from driver size 0.5 to 1, so their predrives keep 0.15 um pull-downs. About 5 ps of skew remain between ss_cold_low and the other corners, which no size moved, and they set the remaining 0.3 pV s.

## Full-scale settling at ff_hot grew after the delay matching

At ff_hot the settling bench went from 2.72 to 3.05 ns after the bit paths were matched, against 6 ns. VH droops as before (0.721 V against 0.719 V at its lowest), but the LSB bit nodes now recover faster (X4 5.8 mV low 1.5 ns after the step, 9.3 mV before), and that recovery had partly cancelled the slow positive tail of the top bits. The peak error at 2 ns rose from 0.64 to 0.91 LSB. It was left, because undoing it would skew bits 0 to 4 again.

## Reference cascodes in triode at ff_hot

VBPC came from a PMOS diode to VDD, which follows neither the source nor the cascode threshold, so at ff_hot the A1 sources took 0.665 V and left 0.168 V to the A1 reference cascodes, which drain one Vsg below VDD. Widening that diode with a resistor below it mended ff_hot but left the A2 sources 0.048 V at ss_cold_low with low passives. VBPC now sits a resistor drop (xrpc, about 57 kohm at 4 uA) below the A1 gate line, so the cascode threshold cancels the source threshold. xmn4's 4 uA is taken out of the A1 reference, so xmn1 was narrowed to 12.2 um. A first version at 2 uA and 125 kohm slowed start-up to 5.7 us, because VBPC slewed at 2 uA. The A2 reference cascodes could not hold 50 mV beside the A2 sources when sized as units, and widening only moved margin between the two, so they are now longer (W 56 um, L 0.8 um, eight fingers), whose higher threshold gives the cascode 0.12 V at ff_hot. The reference sources then see a Vds 10 to 18 mV away from the units' over the corners, and the carry at ss_cold_low moved from -0.030 to -0.069 LSB on the nominal die, with its drift from the 25 C trim about as before. The trim cascodes are 1.5 A1 cascodes wide for each source unit, because the trim sources ran 15 mV behind the A1 sources.

## VH replica could not fit in the supply at ss_cold

The replica mirror xmpg drains into vgh, which sat at the bit-node replica plus the drop across xrh plus the follower's Vgs, about 0.85 + 0.36 + 0.5 V, above 1.62 V at ss_cold, so xmpg was in triode and the replica carried half its current. The 3.3 V native NMOS would fit, but the macro uses 1.8 V devices only. The follower xmf now sits in a p-well of its own over deep n-well tied to VH (Vgs 0.53 V at ss_cold), a standard-Vt replica gives a threshold step of 0.10 to 0.16 V that tracks over corners, xrh is cut to about 21 kohm, and xmph and xmpg run in deep weak inversion. Modelled with the kit's p-well diode, the wells made ngspice reach its operating point by gmin stepping, on a point that broke the current balance at vhr by 3.4 uA and left VH 0.24 V below the bit nodes, and the first headroom bench accepted it. The wells are now estimated capacitors, and the headroom bench rejects a stepped operating point. The body-tied follower couples its gate to VH through its whole gate-body capacitance, which raised the code-0 spread at tt from 0.027 to 0.093 LSB. Currents of 300 and 400 uA gave 0.071 and 0.062 LSB, a 12 uA replica 0.092, the well on vhr 0.055, and 6 and 12 pF on vgh 0.043 and 0.033, so the follower is 0.35 um long with about 8 pF on vgh, at 0.032 LSB. That capacitor slowed start-up to 4.94 us, and the replica now runs from a 1:2 mirror at 8 uA, which brought it to 3.77 us at ss_cold.

## CM12 in the drawn core short of headroom

The headroom bench finds CM12's M1 and M2 0.012 V above Vdsat at tt, 0.022 V at ss_cold and ss_cold_low and -0.002 V at ff_hot. M1's Vds is Vgs(M1) minus Vgs(M1c), both fixed by the drawing, and the OTA holds D2 at D1. Sweeping the trim current into TOP1 from 28 to 36 uA moves the margin by only 1 to 1.5 mV per uA. The fix belongs to the redraw of the LSB core, with a wider M1c or a gate bias of its own, and the row stays in signoff/pending until then.

## Per-bit onset delays read the drivers' lead as skew

The first per-bit model took each bit's delay from the 20 and 80 % crossings of its own current. After the delay matching, the gates of bits 0 to 7 lead bit 9's on purpose, so their currents start early and finish late while their bit nodes recover, and the onset read that lead as skew. On the nominal die the model's tone SFDR then stood 0.67 dB from the transistors at tt but 4.86 dB at ss_cold (66.26 against 71.12 dBc), and the stretch SFDR row read 53.8 dBc at ss_cold on seed 4. Each bit's delay is now set so that the model's step leaves the same charge over the clock period as the bit's own current does, which is what a period-averaged output carries. The tone bench then gave 69.18 against 70.80 dBc at tt and 68.69 against 71.12 dBc at ss_cold (`signoff sim signoff/pecarry.toml tone --corner tt` and `--corner ss_cold`, the second a scratch run, because the tone rows hold tt alone). On tt seed 2 the 1 uA bit 0 then gave back 0.026 ns more charge than the model's own step leaves, so the fit asked for a delay before the clock edge and the run failed. Such a bit now starts at its edge, and the linearity log says so.

## One die of 200 rejected for its trim step

After the headroom repair, `make trim-seeds` passed 199 of its 200 dice. Seed 1 read +0.140 LSB1 at code 16 and -0.184 LSB1 at code 15, so the second pass measured a step of 0.324 LSB1 a code and rejected the die, although both readings lay well inside the 0.7 LSB row. The measured step now runs from 0.220 to 0.324 LSB1 over the 130 dice that took a pass, against 0.236 to 0.295 before, after the trim cascodes were widened and VBPC moved to a resistor drop below VBP1. The step from code 16 to 15 swaps the four A1 units of the top trim bit for the nine A1-sized devices of the four lower bits, so it carries their mismatch. How much of the wider spread each change caused was not separated. The window was then widened to 0.17 to 0.40 LSB1, which still rejects a dead, reversed, halved (0.125) or doubled (0.5) step, and the Production trim page was made again on the new circuit.

## A2 reference sources away from the units' Vds

The lengthened A2 reference cascodes left the reference sources 10 to 18 mV of Vds away from the A2 unit sources. The reference cascodes drain onto TOP2, one source Vsg below VDD, and the unit cascodes onto the bit nodes, so the two kinds of cascode work at different Vds, and each source node sits one cascode Vgs above VBPC. The headroom bench now prints the mean Vds of the four reference sources less the mean over the 31 unit sources (a2_reference_vds_offset_mv), and the worst reference cascode's margin. With the cascodes of commit a3ff893 it read +4.33 mV at tt, +18.25 mV at ss_cold, -9.61 mV at ff_hot, +17.97 mV at ss_cold_low and +3.50 mV at ff, 1.62 V and 110 C (`signoff sim signoff/pecarry.toml headroom`).

Scratch operating points of the current path showed that the offset moves with process, with supply through the unit cascodes' drain voltage, and with temperature, and that ss_cold and ff_hot lie at its two ends. Centred between those two, it spread over about 22 mV at L = 2 um, 24 mV at 1.8 and 2.2 um, 27 mV at 1.5 um and 29 to 31 mV at 3 and 5 um, and the centring W/L came out near 92 at every length. Fingers narrower than about 7 um widened the spread, and wider devices narrowed it only by moving it away from zero. The reference cascodes are now 184.8 um by 2 um in 24 fingers of 7.7 um. The headroom bench then reads -1.40 mV at tt, +10.92 mV at ss_cold, -11.20 mV at ff_hot, +10.37 mV at ss_cold_low and +1.87 mV at ff, 1.62 V and 110 C (headroom bench on the 184.8 um cascodes), so ss_cold and ff_hot stay about 1 mV outside +-10 mV, which no size tried reached. A loop holding a reference source node at a unit's would remove the offset, and none is built. The worst reference cascode keeps 0.135 V above Vdsat at ff_hot (0.120 V before). The part of the offset that the 25 C trim can't remove is its drift from 25 C and 1.8 V in the same process, and that fell from -6.3 to 0.0 mV in ff and from +5.9 to +1.8 mV in ss (the headroom bench with `--at temp=25 --at vdd=1.8`).

The nominal die trims to code 16 at every corner, so its trimmed and untrimmed carries are equal. The linearity bench with no mismatch gives:

| Corner | Carry at commit a3ff893 (LSB) | Carry with the 184.8 um cascodes (LSB) | Carry on commit 0ebe535 (LSB) |
|---|---|---|---|
| tt | -0.0162 | -0.0010 | -0.0091 |
| ss_cold | -0.0397 | -0.0245 | -0.0227 |
| ff_hot | +0.0414 | +0.0480 | +0.0381 |
| ss_cold_low | -0.0686 | -0.0409 | -0.0364 |

The reference sources now keep 0.0599 V above Vdsat at ff_hot instead of 0.0615 V. Outside CM12 the lowest margin over the corners is still the bit-5 source's 0.056 V at ff, 1.62 V and 110 C.

The switch wells of the next section, with those switches back at 0.35 um, raise the highest bit node at ff_hot from 0.471 to 0.543 V and lower it at ss_cold from 0.808 to 0.784 V (headroom bench), which narrowed the spread to about 19 mV, and the reference cascodes were then narrowed to 180 um by 2 um in 24 fingers of 7.5 um to centre it. Beside 176 and 184.8 um, lengths of 1.75 and 2.5 um and fingers of 11.25 and 5 um at 180 um all spread wider. On commit 0ebe535 the headroom bench reads -0.86 mV at tt, +9.73 mV at ss_cold, -9.59 mV at ff_hot, +9.06 mV at ss_cold_low and +2.84 mV at ff, 1.62 V and 110 C, inside +-10 mV, and the worst reference cascode keeps 0.135 V above Vdsat at ff_hot. The reference sources keep 0.058 V at ff_hot, and the lowest source margin outside CM12 is bit 9's 0.053 V at ff, 1.62 V and 110 C. The last column of the table above is the linearity bench with no mismatch on that commit (`--samples 0`).

## Dynamic spur from the bit nodes of the top bits

The tone bench at ff_hot gave 66.73 dBc on the transistors against 70.92 dBc on the model, 4.19 dB apart, and its largest spur was the third harmonic (bin 39), in quadrature with the signal. The static transfer agreed with the model, so the tone bench now also plays its codes through the die's static bit weights and prints the largest spur of the transistor record less that static record (dynamic_spur_dbc). On the circuit with 0.35 um switches everywhere it gave -74.78 dBc at tt and -67.33 dBc at ff_hot (`signoff sim signoff/pecarry.toml tone`).

An on switch is the cascode of its bit's current, and its bit node moves with the output it feeds. At ff_hot the switches of bits 6 to 9 sit 16 mV inside triode at full scale, and bit node 9 moves by 0.15 to 0.22 mV for each mV on its output over the 0 to 0.1 V swing, against about 0.09 at tt. The bit-node capacitance of bits 6 to 9 (0.12, 0.21, 0.37 and 0.69 pF at 1 GHz) gives up or takes the matching charge from the output, also when a bit changes sides between outputs at different voltages.

Scratch copies of the tone bench at ff_hot separated the causes. Adding a capacitor equal to its own capacitance to each bit node of bits 6 to 9 made the dynamic spur -62.68 dBc, so the charge is on those nodes. Moving the on level of bits 6 to 9 from VSS to -0.25 V, deeper into triode, gave -57.98 dBc, and moving it to +0.15 V gave -69.87 dBc. Switches of 0.38 and 0.5 um on bits 6 to 9 gave -69.15 and -73.05 dBc. A charge estimate from the DC following of each bit node and its capacitance, summed over the tone's codes, gave -68.2, -69.6 and -73.8 dBc for 0.35, 0.38 and 0.5 um at ff_hot, within 0.9 dB of the bench, and nearly the same with the following made linear. The spur is therefore set by how far the bit nodes follow the outputs, which falls steadily with length, and not by a step at the edge of triode.

Every 10 nm of length also lifts the bit nodes by about 10 mV at ss_cold_low, and they must stay within 30 mV of 0.78 V to keep the A2 cascodes and the VH replica in their headroom. Wider switches lower the bit node but raise its capacitance and its following, so they did worse, and switches three quarters as wide did about as well as longer ones for the same rise of the bit node (operating points and the charge estimate). The switches of bits 6 to 9 are now 0.375 um long, which puts them 7 to 8 mV inside saturation at ff_hot and lifts the highest bit node at ss_cold_low from 0.781 V to 0.808 V (headroom bench). Their 7 % larger gates slowed the switch gate edges by 2 to 3 % at tt, so the drivers of bits 6 to 9 are 5 % larger, and every gate edge of those bits is now as fast as before or faster at tt (scratch copy of the glitch bench that also measured the gates).

The tone bench now gives a dynamic spur of -76.06 dBc at tt and -68.98 dBc at ff_hot, and SFDR of 70.64 and 68.27 dBc on the transistors against 68.99 and 70.79 dBc on the model. The ff_hot figure misses the -74 dBc of the dynamic_spur row. Even 0.5 um on bits 6 to 9 read only -73.05 dBc, with the bit nodes 0.125 V higher at ss_cold_low, so switch length alone can't meet the row within the bit-node limit. The glitch area rose from 0.222 to 0.335 pV s at tt (glitch bench). With the A2 reference cascodes of the previous section as well, the tone bench on commit 302d8e7 gives -75.97 dBc at tt and -68.98 dBc at ff_hot, and the A2 reference offset moves by about +1 mV to -10.21 mV at ff_hot and +12.09 mV at ss_cold, because the longer switches lift the bit nodes under the unit cascodes (headroom bench). The next section replaces these switches.

## Switch wells of the top bits on their own bias

The 0.375 um switches of the previous section left the dynamic spur at -68.98 dBc at ff_hot. Operating points of one bit-9 pair (80 um, 512 uA from an ideal source, outputs held) showed why sizing could not close it. At ff_hot its bit node follows its output by 0.146 V/V at 0.375 um and 0.173 V/V at 0.35 um, and the node holds 0.51 pF of its own (0.245 pF of it the estimated n-well, which sits on the bit node), beside about 0.26 pF of cascode drains and wire. Along the sizes that keep the bit node at 0.81 V at ss_cold_low (60 to 120 um wide, 0.35 to 0.42 um long), the product of capacitance and following stayed within 103 to 128 fF, so width only traded one for the other. Raising the on switch's gate by 0.15 V cut the following to 0.096 V/V and by 0.3 V to 0.080, but it lifts the bit node as much wherever it is applied, and a rail for a separate on level would take 30 to 120 fC of gate charge on every edge of bits 6 to 8. Its ripple at twice the tone's frequency would move the bit node of every on bit together, about -69 dBc with 20 pF on the rail (estimate from the tone's code steps), so no such rail was built.

A well above the source raises the threshold instead. With the pair's well held at 1.2 to 1.5 V at ff_hot the following fell to 0.103 to 0.095 V/V at 0.35 um, and the well's capacitance left the bit node. Cold, a well 20 mV above the bit node lifted it by 2.5 mV. One lvt PMOS diode from VDD at about 4 uA gives a voltage that does both, 0.77 V at ss_cold_low and 1.43 V at ff_hot (1.10 V at tt; operating points of the diode and its resistor alone), so bits 6 to 9 now use pecarry_switchw, whose well is on that line (VW), at 0.35 um with their earlier drivers. VW is made in pecarry_steer by the diode, a 200 kohm resistor and 4 pF to VSS. The first cut ran the diode at 1 uA from 800 kohm, and the function bench at ss_cold then read 0.28 LSB of memory against the 0.1 LSB row (0.029 LSB before), with the worst code 0.18 LSB off: the weak diode let VW carry the code history. Without the 4 pF it read the same, and at 4 uA it read 0.017 LSB (scratch copies of the function bench). This departs from the plan's switch with its well on the bit node for these four bits only: at ss_cold_low VW meets the bit nodes, which is where rows 49 and 50 of the design review placed the limit, and the highest bit node there is 0.782 V (headroom bench), back below the 0.808 V of the 0.375 um switches. Bits 0 to 5 keep pecarry_switch.

A .nodeset on VW, added first to the macro's bench file and to the model's step deck, left VW unsettled at the start of every transient, and the ripple bench at ss_cold_low then read 0.53 LSB instead of 0.35 (same circuit, with and without the nodeset). The nodeset stays only in the current path's operating-point deck, where the headroom bench needed it at ss_cold and where the operating point at tt is the same with and without it.

On commit 0ebe535 the tone bench gives a dynamic spur of -79.34 dBc at tt and -75.26 dBc at ff_hot (was -75.97 and -68.98 on commit 302d8e7), and transistor SFDR of 70.64 and 70.30 dBc against 68.28 and 70.50 dBc on the model, 2.36 and 0.20 dB apart, so the model needs no new term. The glitch area is 0.115, 0.136, 0.088 and 0.080 pV s at tt, ss_cold, ff_hot and ss_cold_low (was 0.335 pV s at tt with the 0.375 um switches). Full-scale settling at ss_cold_low fell from 3.43 to 1.43 ns, since the bit nodes that recover after a step are smaller and follow less, and supply and ground ripple there are 0.356 and 0.351 LSB (single benches, `signoff sim signoff/pecarry.toml BENCH --corner CORNER`). The drivers of bits 6 to 9 are again 0.9, 1.8, 4 and 8, the sizes they had with these switch lengths, so no gate edge is slower than before the 0.375 um switches.

## Pecarry12 A2 unit longer than the models allow

The A2 unit was first sized at 14.4 um by 23 um for 0.3 % at 4 uA, and ngspice stopped with "could not find a valid modelname". The binned lvt PMOS model ends at L = 20.2 um. The unit is now 12.5 um by 20 um (250 um2), at the same W/L and so the same gate line, and its sigma rises from about 0.3 % to about 0.35 %.

## Pecarry12 full scale moved 8 % over the corners

The first A1 reference was sixteen devices 6.35 um wide, a width fitted at tt so that eight units' current matched one device despite the narrow-channel effect of the 0.75 um units. The linearity bench then gave a full scale of 1030 uA at tt, 944 uA at ss_cold and ss_cold_low and 1107 uA at ff_hot, because the narrow-channel effect moves with process and temperature. Each reference device is now 6 um in eight fingers of 0.75 um, the units' own width, and the same bench gives 1030 uA at tt, 1003 uA at ss_cold and 1053 uA at ff_hot.

## Pecarry12 start-up waited for TOP1

The startup bench at tt took 10.06 us against 10 us. A rerun that saved the inner nodes showed VBP1 settled by 2 us while TOP1, the CM12 input, climbed from 0.09 V at 2 us to 0.65 V at 5 us, with OTA1 railed meanwhile, and TOP2, TOP3 and TOP4 followed only after it. A11 charges TOP1 with its 4 uA alone, and CM12's 25 units of 14 um by 14 um put about 40 pF of gate on it. The units are now 8 um by 8 um at the same W/L, which cuts that charge by three quarters, and the startup bench at tt gives 6.34 us. The CM12 ratio sigma grows to roughly 0.5 %, about 0.08 LSB12 on the 15 to 16 carry and a part of the 255 to 256 carry that TS removes.

## Pecarry12 operating point stepped at ss_cold_low

The headroom bench rejected its operating point at ss_cold_low, because ngspice reached it only by gmin stepping. The nodesets had no entry for the bit nodes, which sit near 0.33 to 0.6 V at tt and 0.56 to 0.78 V at ss_cold_low. With nodesets on X0 to X11 (0.45 V for the A1 bits and 0.7 V for the others) the operating point converges directly at tt and ss_cold_low.

## Pecarry12 glitch bench voided itself at ss_cold_low

The first full run of signoff/pecarry12.toml printed no glitch area at ss_cold_low, because the bench's validity check found a major-carry step outside 0.5 to 1.5 LSB12. The macro runs that bench at its zero trim codes, and the nominal die's untrimmed major carry is about -0.5 LSB12 at ss_cold_low (the linearity bench with no mismatch), so the real step sat on the edge of the window. The window is now 0.2 to 1.8 LSB12, which still rejects a dead, reversed or doubled step, and the bench gives 0.146 pV s at ss_cold_low.

## CM12 headroom restored by a wider M1c

The first drawing left CM12's M1 and M2 0.0119 V above Vdsat at tt and -0.0024 V at ff_hot (headroom bench on commit 13c97a8), for the reason given in the section on CM12 above. A scratch operating point of M1 with its cascoded diode at 32 uA showed that a wider M1c lowers its Vgs enough: at 360 um in twelve fingers of 30 um, M1 kept 0.076 V at tt, 0.077 V at ss and -40 C, 0.076 V at ff and 110 C and 0.060 V at ss and 110 C. M1c is drawn so in the redrawn core, folded beside M1 and M2. On commit 878368e the headroom bench gives the figures below, and the headroom row has left signoff/pending.

| Corner | Worst device | Margin (V) | Worst device in the core | Margin (V) |
|---|---|---|---|---|
| tt | core M2 unit | 0.0758 | M2 unit | 0.0758 |
| ss_cold | xbias.xmpg | 0.0598 | M2 unit | 0.0771 |
| ff_hot | xmsb.xs_ref1 | 0.0580 | M2 unit | 0.0754 |
| ss_cold_low | core M2 unit | 0.0770 | M2 unit | 0.0770 |

## Gate pads of the multi-finger cascodes left apart

The first LVS of the redrawn core found 12 lvt NMOS where the schematic has two, with TOP1, D1 and D2 on the source and drain of the extra ones (`signoff run signoff/pecarry_lsb.toml --only drawn`, scratch run). The generator gives every finger of M1c and M2c a gate contact of its own and does not join them, so only the fingers under the metal taken up to TOP1 and VREG had a gate. A metal1 bar now joins the pads of each cascode between its outer strips.

## A1 gate line short of 250 times its capacitance to VSS

The plan holds each gate line's capacitance to VDD at 250 times its capacitance to VSS. From the extracted netlist of commit 878368e, VBPC had 3.575 pF of MIM and 0.449 pF of wiring to VDD against 13.6 fF to VSS, 295 times, and VBP1 had 2.383 pF and 0.604 pF against 92.2 fF, only 32 times. Moving VBP1 off the channel edge and shortening the source's gate contact took the VSS figure only from 112 to 100 fF in scratch extractions. The capacitance sat in the fringe of the gate lines and gate pads at each row's edge, where the n-well stopped at the devices and the field below the fringe was substrate. Scratch extractions with the wells reaching further into the channels gave 27 fF for 0.6 um with spacing errors, 47 fF for 0.6 um with the channels widened to keep the well spacing, and 36 fF for 1.0 um at 10,644 um2. The wells now reach 0.6 um into the channels, and the core grows from 9,653 to 9,890 um2. VBP1 has 661 fF of wiring to VDD and 47 fF to VSS, 65 times with its MIM, and about 370 times with the gates of its 79 sources (182 fF each at tt from a scratch operating point), which the plan counts. VBPC has 452 fF and 11.9 fF, 339 times without its cascode gates.

VBP1 also couples 39.6 fF to TOP1 and about 21 and 11 fF to X3 and X4. The likely path is the source's gate contact metal, which the generator draws along the whole 14 um gate, and which runs 0.2 um from the first track of each channel. The ripple bench at tt gave 0.2687 LSB against 0.2506 LSB on commit 13c97a8, with VBP1 swinging 0.62 mV instead of 0.44 mV (`signoff sim signoff/pecarry.toml ripple --corner tt`, commit 878368e), well inside the 0.5 LSB row. Moving the first track of every channel 0.3 um further from the rows would add about 600 um2 to the core.

## A2 sources extracted with their drain on VDD

The first drawing of the A2 array put each source's s-node on the left contact strip and VDD on the right. Magic names the right-hand strip of a finger its drain, so the extraction listed all 35 A2 sources with the drain on VDD and the source on the s-node (`signoff extract signoff/pecarry_msb.toml pecarry_msb`, scratch run). The headroom bench finds the A2 sources by a drain on s_ref or s_b and a source on VDD, so it would have found none of them. The s-node is now the right-hand strip, and the extraction lists every A2 source with its drain on its s-node.

## Bit line tracks beside the A2 gate lines

The first channels of the A2 array ran the bit-line tracks 0.46 um from the TOP2 line of the row below and 0.35 um from the VBPC line above. Both lines follow VDD, so the extraction gave 22.4 fF from X9 to TOP2 and 13.8 fF from X9 to VBPC, and the ripple bench at tt read 0.289 LSB on the extracted array against 0.251 LSB on the schematic (`signoff sim signoff/pecarry.toml ripple --corner tt`, commit e767e0a). A VSS shield track now runs along each side of every channel. X9 to TOP2 fell to 1.9 fF, X9 to VSS rose to 61 fF, and the bench read 0.266 LSB on commit 06c5153.

## VBPC plates over the A2 array slowed start-up

The first drawing gave every A2 unit two TOP2 plates of 11.6 um by 26 um and a VBPC plate of 11.6 um by 4 um, 42 pF and 3.2 pF in all. The startup bench went from 4.98 us on the schematic to 6.82 us at tt, and from 4.92 us to 7.18 us at ss_cold (commit 06c5153). Scratch runs of the extracted deck with the plates taken out gave the cause. At power-up VBPC discharges through the 4 uA of xmn4, so each pF on it costs about 0.5 us, while 6.5 pF on TOP2, which charges from 128 uA, cost 0.03 us. The VBPC plate is now 2 um long, the generator's minimum, for 1.6 pF in all, and TOP2 keeps its 42 pF. The startup bench gives 6.07 us at tt and 6.26 us at ss_cold on commit d2a81df, inside the 10 us row but above the 5 us of the start-up budget. More capacitance on VBPC, which the ripple budget asks for, needs a faster start of VBPC in pecarry_bias first.

## Headroom bench stops on the drawn A2 reference cascodes

With the A2 array extracted, the headroom bench finds its 4 reference and 31 unit sources and reads every device, and then stops with "160 readings of the A2 reference cascodes at codes 0 and 1023, not 8" (`signoff sim signoff/pecarry.toml headroom --corner tt`, commit d2a81df). Each reference cascode is 180 um wide, above the 100 um widest finger of the kit's models, so it is drawn as 20 fingers of 9 um, and the extraction lists every finger as a device of its own. The bench expected one device a cascode. It now asks only that every reference source node has a cascode reading at each code, and takes the worst finger. On the same commit with the LSB core redrawn, the bench gives 0.0758 V at tt, set by CM12, with the A2 reference offset at -0.68 mV and the worst A2 device 0.105 V above Vdsat (`signoff sim signoff/pecarry.toml headroom --corner tt`, merge commit 91b84a0 with the bench change).

## Planted A2 fault lost once the array was extracted

The CI run of commit 6977f3d met every row of pecarry, but its faults group caught only two of three faults. The fault that must move a figure of the model, the third A2 unit of bit 8 at half its length, patched spice/pecarry_msb.spice, and the whole-DAC benches now simulate the A2 array from its extraction, so inl_trimmed did not move. The patch now draws that unit at half length in layout/pecarry_msb.tcl as well, with its drain strip where the other units have theirs and five metal1 straps from its source strip to the VDD sheet, and the fault rebuilds the layout. The schematic and the drawing agree, so LVS passes and the row must catch it. `signoff run signoff/pecarry.toml --only faults` on the tree of commit 6b13d3d read 22.94 to 23.71 LSB of inl_trimmed over the 30 runs of that fault (the run was stopped before its clean rows ended, so its verdict is taken from CI).

## Full scale of the pin-load bench taken from a bare operating point

The first pin-load bench read full scale against IREF from operating points with the clock held, and gave 1019.4 uA at 10 uA. Rewritten as a loop, the same reading gave 896.1 uA (`signoff sim benches/integration.toml pin_loads --corner tt`, scratch run on the tree of commit 0ae5607). An operating point leaves the latches in any state, and a latch caught between its states holds both switches of its bit off, so the sum of the outputs depended on where the solver landed. The bench now clocks code 0 into the latches with three edges in a 35 ns transient at each IREF step, and reads 918.27, 1019.4 and 1120.5 uA at 9, 10 and 11 uA.
