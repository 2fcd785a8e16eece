Design review
=============

The plan of Pecarry was reviewed before any circuit was drawn. The reviewers had only the specification and the plan, worked concrete cases through it by hand, and reported each fault with its failing case. The figures in the failing cases are those hand calculations from the kit's model parameters, not simulations. The table keeps every finding, the fix that the plan took and the test or run in this project that covers it. A second reading of the plan and the specification later added two verification cases (rows 12 and 13). Rows 14 to 21 come from the review of the first whole circuit, which worked from its netlists and from runs at the corners, at crossings and at scratch operating points. Their failing-case figures are from those runs. Rows 22 to 26 and 33 to 36 come from the review of the signed-off 10-bit macro, which worked from its netlists and waveforms at the four CI corners and at five crossings, and from whole-DAC tone runs against the model. Rows 27 to 32 of that review concern the drawn core's area, its table-driven drawing and the integrator's documents. Rows 37 to 43 come from the review of the plan of Pecarry12, the 12-bit version, which worked cases by hand and ran a Monte Carlo of the plan's own mismatch numbers through its four-trim procedure. Rows 44 to 53 come from runs of the repaired 10-bit at corners that no row ran, on a clean clone with an empty environment, and from a review of the proposed repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Drivers that discharged the switch gates into a bias rail put up to 1.3 pC into it on a full-scale step. The bit nodes moved by up to 135 mV and recovered over 10 to 50 ns, which left 1 to 2.5 LSB at 6 ns.
     - blocks settling and function
     - The on level of every switch gate is VSS. The low swing is taken at the off level VH, a follower rail that supplies the gate charge (pecarry_driver, pecarry_bias).
     - settling and function benches at every corner; the power bench counts the VH rail
   * - 2
     - A switch source 0.7 V above a well on VDD gained about 0.17 V of threshold. At ss_cold the bit node rose to 1.02 V and the bit source and cascode lost saturation.
     - blocks headroom at ss_cold
     - Each switch pair sits in an n-well tied to its bit node (pecarry_switch). Cascode body effect is in the headroom budget.
     - function bench prints the bit-9 source and cascode Vsd at every corner
   * - 3
     - Trim moves all 31 A2 units, so the trimmed INL near codes 31 and 992 has a sigma of 5.2 unit sigmas. At 0.37 % units ten seeds stay within 1.0 LSB with a probability of only 0.23.
     - blocks inl_trimmed
     - A2 units are sized for 0.2 % (W = 60 um, L = 12 um, lvt) in pecarry_msb.
     - inl_trimmed in the linearity bench, measured on the real-number model at three corners and ten seeds (0.437 LSB worst in the CI run of commit d3d6e1f). `make trim-seeds` covers only the carry of 200 seeds, not their INL
   * - 4
     - A die read at -3.95 LSB needed code 32, which wrapped to 0. A die near zero kept code 16 and a second pass divided by a step measured over no change. The endpoint LSB moved with the trimmed error.
     - blocks the trim rules
     - The carry is read in A1 units. The die is rejected outside codes 0 to 31, for a step outside 0.2 to 0.3 LSB, or for a missing or garbled reading. The code is clamped, and no second pass runs when the code did not change.
     - tests/trim.test with these cases on synthetic tables and tests/trim_procedure.test on synthetic dies; dnl_carry_trimmed in the linearity bench; `make trim-seeds`, in which 199 of 200 dice at tt passed on commit 7a09f15, and seed 1 was rejected for a measured step of 0.324 LSB1 a code although both of its readings lay within 0.19 LSB1 (the Production trim page in doc/)
   * - 5
     - Register logic launching D from rising-edge flops changed D 0.2 to 0.5 ns after the edge and raced the macro's latches, while its slack rows looked only inside the logic.
     - blocks use with the logic
     - pecarry_ctrl launches D and T from falling-edge flops, constrained to 2 ns setup and hold against the rising edge.
     - logic_slack_slow and logic_slack_fast (0.822 ns and 0.295 ns with the 5 % derate) and logic_bench, which checks every change of D and T against the rising edge (438 timing checks, none failed), all in the CI run of commit 13b9a90
   * - 6
     - The OTA output can rise only to D plus the pair's threshold, while VREG must reach D plus Vgs of M2c. At ff_hot both were near 0.79 V with an lvt pair, so the loop would saturate at some corners only.
     - likely blocks model agreement and the carry
     - The OTA uses a pfet_01v8 input pair with its wells on the tail, and M2c is lvt.
     - ota_stb prints the pair's Vsd minus Vdsat at every corner
   * - 7
     - The ripple budget took 0.049 % where 0.5 LSB at code 1023 is 0.098 %, and left out the bit-node junctions in the VDD well.
     - costs margin
     - The budget is split between gate lines (capacitance to VDD at least 250 times that to VSS) and junctions (at most 0.15 pF a side, helped by the switch wells).
     - supply_ripple in the ripple bench at every corner
   * - 8
     - The settling budget used typical speeds, while clock-to-output grows 2.3 times from tt to ss_cold.
     - costs margin
     - Every settling item is budgeted at ss_cold.
     - settling bench at ss_cold
   * - 9
     - The A1 gate line slewing at 8 uA took about 8 us of the 10 us start-up row, and the larger A2 units put about 210 pF on the A2 line.
     - costs margin
     - The A1 reference runs at 16 uA and the A2 reference at 128 uA (CM12 at 1:4).
     - startup bench at every corner
   * - 10
     - A gm/Id of 5 needed a 0.4 V overdrive that ss_cold barely allows. At 0.3 V the trimmed carry missed 0.7 LSB for one of ten seeds with a probability of 0.29.
     - costs margin
     - Covered by the A2 sizing of finding 3.
     - dnl_carry_trimmed with ten seeds at every corner
   * - 11
     - The power and ripple runs at reltol 1e-4 each took 5 to 10 CPU minutes, and a fault that reran 30 linearity runs took 45 CPU minutes.
     - minor
     - The ripple bench stops the clock after loading code 1023, the OTA and logic faults rerun short benches, only the model fault reruns the 30 linearity runs, and a linearity run stays under one CPU minute (29 to 59 s of wall time a run, on one thread each, in the CI run of commit d3d6e1f, with the model's step deck of the whole current path).
     - .ci/run prints its wall time
   * - 12
     - A start-up bench that takes its final value from the end of its own record passes a DAC whose bias settles too slowly to reach it, and passes a DAC that never starts.
     - blocks startup
     - The startup bench takes its final value from a separate full-scale run that starts from the operating point, and fails when the power-up output never comes within 0.5 LSB of it.
     - startup bench at every corner; startup_full_scale row of the project
   * - 13
     - No row checked the absolute full scale or the output polarity, so a 12.5 % low bias or swapped outputs would pass every row taken against the endpoint line.
     - blocks function
     - The function bench prints the full-scale current from codes 0 and 1023 with its sign, held by the project's full_scale row to 972 to 1074 uA.
     - full_scale row of the project at every corner
   * - 14
     - VH drooped on large steps and recovered with a time constant near 10 ns, and the output followed it. At tt, code 0 spread over 0.48 LSB across its twelve visits in the function bench, and code 992 after 1023 to 31 read 0.75 LSB high 5 ns after its edge.
     - costs margin at every corner
     - The off switches' overlap capacitance couples dVH/dt onto the outputs (Design notes, section "Output followed the off-level rail for 10 ns after large steps"). The VH follower runs at 200 uA, its gate line has 2 pF to VSS, and its sink is cascoded. The function bench prints memory_lsb, the spread of code 0 over its visits.
     - memory row of the project (at most 0.1 LSB) at every corner
   * - 15
     - At ss, 1.62 V, -40 C with low passives, settling took 7.57 ns against 6 ns, with VH 80 mV down and recovering slowly.
     - blocks settling at a crossing
     - Repaired with row 14. The case is the project's fourth corner, ss_cold_low, so every row without a corner list runs there.
     - settling, function, ripple, startup and ota_stb at ss_cold_low in CI
   * - 16
     - The settling bench stepped from 30 ns of rest, so tails that add up over back-to-back steps were not seen.
     - lets row 14 through
     - Each measured step follows four full-scale toggles at 100 MS/s. On the circuit before the row 14 repair this bench gave 7.89 ns at tt (`signoff sim signoff/pecarry.toml settling --corner tt`).
     - settling at every corner
   * - 17
     - At 1.62 V and 110 C the A11 cascodes and the trim's bit-4 cascode sat 0.10 to 0.13 V inside triode, because TOP1 was 0.89 V. The trimmed carry over ten seeds reached 0.30 LSB at ff.
     - costs margin
     - M1 and the M2 units are 40 um by 5 um (W/L of 8 instead of 2), which puts TOP1 near 0.68 V hot. Every A11, trim and A1 bit cascode keeps at least 0.10 V above Vdsat at 1.62 V and 110 C in scratch operating points at tt, ss and ff.
     - dnl_carry_trimmed_hot_low and dnl_carry_untrimmed_hot_low rows of the project, ten seeds in each process at 1.62 V and 110 C
   * - 18
     - The trim's zero point was four A1 units minus an NMOS sink off IREF, 3.72 uA instead of 4 at tt with a ratio drifting from 0.89 to 0.96 over the corners. The bias sinks sat just inside triode.
     - costs margin
     - The offset is four A1 units mirrored 1:1 by NMOS at M1's density (pecarry_trim). A resistor between the cascode and mirror gate lines keeps the sinks 0.11 V or more out of triode (pecarry_bias). The OTA load was widened, which removed most of the hot carry. The nominal die's untrimmed carry is 0.066 LSB or less at every corner (`signoff sim signoff/pecarry.toml linearity --samples 0` at each corner).
     - linearity bench with no mismatch at every corner (Design notes, section "Trim zero point drifted with the NMOS sink"); dnl_carry_trimmed
   * - 19
     - Supply ripple at ss_cold gave 0.43 LSB against 0.5, with the bit nodes near 0.45 pF to VDD, VBP1 moving 156 uV and VH 34 mV, and 30 fF of bit-line routing to VDD enough to fail the row.
     - would block the extracted ripple row
     - The ripple reached the outputs mainly through CS2 (M2c's overlap to the swinging TOP2, and TOP1). The OTA compensation is 4 pF, TOP1 has 2 pF to VSS, VBPC has a second capacitor, the A2 cascodes are 16 um wide, and VH's gate line has 2 pF to VSS. In the layout the bit lines run between the n-wells. VH's replica mirror still leaves saturation at ss_cold. A scratch AC run of the core at 10 MHz and ss_cold with VH held ideal moved the figure by 0.014 LSB, so it was left.
     - supply_ripple at every corner with the extracted core
   * - 20
     - The on switches of bits 0 to 5 sit 16 to 136 mV inside triode at ff_hot, and the off switches leak 35 nA (87 nA at ff, 1.62 V, 110 C).
     - minor
     - None. No row moves. A higher bit node is the fix if a later change needs one.
     - function and ripple at ff_hot; the crossings
   * - 21
     - CM12's source return moves the untrimmed carry by about 0.027 LSB per ohm, which a capacitance-only extraction does not see.
     - minor
     - M1 and the four M2 units share one source bar with equal straps, and VSS enters at its centre under M1. A hand estimate from the drawn bar, not a simulation, puts the M2 straps within 0.27 ohm of M1's, about 0.007 LSB, which the 25 C trim removes.
     - not covered by a run, because the extraction holds no resistance
   * - 22
     - The linearity bench, which makes every carry row and the model's parameters, and the ota_stb bench set the switch gates by resistors altered between 100 ohm and 1 Tohm, an ideal switch in place of the latches and drivers.
     - breaks a rule of the specification
     - Both benches place pecarry_steer, the macro's own ten drivers and switch pairs, with each driver's Q and QB held by a bench source through 100 ohm, and the trim inputs come from sources altered between 0 and VDD behind 100 ohm. On the circuit of that review, the carries before and after trim of tt seeds 1 and 2 moved by at most 0.002 LSB and the phase margin not at all.
     - linearity and ota_stb at every corner; `signoff sim signoff/pecarry.toml linearity --corner tt --samples 2` on commits 5f7ed69 and 3f7c00d
   * - 23
     - The major-carry glitch was unmeasured: 512 to 511 gave 2.95 pV s and an 88 LSB spike at ss_cold_low (1.81 pV s at tt), with bit 9 switching after bits 0 to 8 and bits 2 to 4 60 to 120 ps late against the output.
     - costs the product a dynamic figure
     - The glitch bench toggles 511 and 512 at 100 MS/s after a full-scale history, and the glitch row holds the area to 1.0 pV s. Each slave node of the latch now has an unloaded inverter of its own, because Q fell 13 ps after it rose at ss_cold_low. The latches of bits 8 and 9 are sized for their driver loads, and the predrives of bits 0 to 7 lead bit 9's by the longer time their bit nodes take to recover (57 ps for bit 0 to 9 ps for bit 7 at tt). The edges are as fast as before. The area went from 1.80, 3.02, 1.26 and 2.98 pV s at tt, ss_cold, ff_hot and ss_cold_low (glitch bench on the signed-off circuits) to 0.315 to 0.325 pV s with the delay matching alone, and to 0.222, 0.157, 0.149 and 0.085 pV s with the headroom repair of row 24 as well, in the CI run of commit d3d6e1f.
     - glitch at every corner, which also prints each bit's delay from CLK to its gate crossing; the model's per-bit delays (row 33)
   * - 24
     - The A2 reference cascodes sat 26 mV inside triode at ff_hot (20 mV at ff, 1.62 V, 110 C) and the A1 reference cascodes 10 mV, which moved the unit-to-reference ratio by 0.17 %.
     - costs margin
     - VBPC now hangs a resistor drop below the A1 gate line, so the cascode threshold tracks the source threshold over the corners. The A2 reference cascodes were made longer (L 0.8 um, and 2 um since row 51) and the trim cascodes wider. Every source, sink and cascode outside the drawn core keeps at least 0.056 V above Vdsat at the four CI corners and at 1.62 V and 110 C in each process. CM12's M1 and M2 in the drawn core keep only -0.002 to 0.022 V, because M1's Vds is set by M1c in the drawing, so the headroom row is listed in signoff/pending until the core is redrawn.
     - headroom at every corner, which names the worst device of each block
   * - 25
     - VSS was ideal in every bench. A 50 mV, 10 MHz sine on VSS in place of VDD gave 0.379 LSB at ss_cold_low, above the VDD case, because the switch gates' on level and CM12 sit on VSS.
     - costs margin, unguarded
     - The ripple bench runs a second time with VDD held and the sine on the macro's VSS against the load ground, and the vss_ripple row holds it to 0.5 LSB.
     - vss_ripple at every corner
   * - 26
     - VH sat only 79 to 92 mV above the bit nodes at ss_cold and ss_cold_low, with the replica mirror xmpg 9 to 23 mV in triode and the replica at half its current. The comments of pecarry_bias and pecarry_switch claimed margins that no corner had.
     - costs margin, comments untrue
     - The VH follower sits in a p-well of its own tied to VH, its replica is a standard-Vt device whose threshold step tracks the follower, xrh is cut to about 21 kohm, and xmph and xmpg run in deep weak inversion at 1:2. xmpg keeps 0.060 V at ss_cold, and VH sits 0.17 to 0.27 V above the highest bit node over the four CI corners. The comments now state what holds at each corner, including the on switches in triode at ff_hot.
     - headroom at every corner, which counts xmpg and prints VH over the highest bit node
   * - 27
     - The drawn core was 23,927 um2 against the plan's 4,500. The device cells filled 31 % of the array region (each 2.8 um device row in 8.75 um of pitch), the 42-unit dummy ring took 26 % and the CM12 column 19 %.
     - costs area
     - The LSB core is redrawn from its placement table as 10 rows of 8 units, with gate lines over the devices, a cascode-sized dummy stub at each row end, one full dummy opposite bit 0, and CM12 folded between M1c and M2c. It measures 209.44 um by 47.22 um, or 9,890 um2, with its n-wells reaching 0.6 um into the channels (row 30). The A2 array is drawn as 7 columns by 5 rows with its reference cascodes in strips above and below, 38,757 um2 against the plan's 40,000.
     - pecarry_lsb.area_um2 and pecarry_msb.area_um2 of the two cores' sign-off in the CI run of commit 6977f3d
   * - 28
     - Widening the placement table by two columns gave 3,320 DRC errors, because the array edge, trunks, taps, gate-line ends and capacitor bands were typed-in numbers and the routing offsets belonged to one unit size.
     - costs every later layout
     - Both scripts take every position from the table's size and from geometry read out of the generated cells. The LSB core drawn from a table with a dummy column added at each side (11,473 um2) and from a reordered table gives no DRC error in Magic or KLayout and matches in LVS, the wide one against a copy of the schematic that adds the capacitors over its two dummy columns.
     - `make layout-variant` with tests/cases/lsb_placement_wide.txt (and its capacitor lines) and with tests/cases/lsb_placement_reordered.txt, then `signoff run tests/cases/lsb_variant_wide.toml --only drawn` and lsb_variant_reordered.toml, outside CI (run on commit dfcc3ae)
   * - 29
     - TOP1 ran beside X4 along the whole array: 55.5 fF, 45 % of X4's wiring. A 9.3 mV step of X4 moved TOP1 by 62 uV and TOP2 by about 0.025 LSB.
     - costs margin
     - TOP1 keeps the edge of each channel, and a VSS track separates it from the bit lines. The extracted coupling of TOP1 (`signoff extract` on commit d2b53bc) is 1.12 fF to X4 and 0.11 to 0.12 fF to X0 to X3. In the A2 array each channel of bit lines has a VSS track on each side.
     - the extraction of pecarry_lsb (`signoff extract signoff/pecarry_lsb.toml pecarry_lsb`), and supply_ripple, vss_ripple, glitch and settling on the extracted cores at every corner
   * - 30
     - The six gate-line capacitors covered the units unevenly (bits 2 and 3 41 %, A11 19 %, bits 0 and 1 none) and were small, about 1.8 pF a line, with VBPC only 170 times its capacitance to VSS against the plan's 250.
     - costs margin
     - Every unit of the LSB core has one capacitor of 14.6 um by 2.33 um over it, on VBPC in 48 places and on VBP1 in 32, 3.58 and 2.38 pF. The n-wells reach 0.6 um into the channels, so the fringe of the gate lines lands on the well. In the same extraction VBPC has 339 times its capacitance to VSS (11.9 fF) from its capacitors and wiring alone. VBP1 has 47 fF to VSS, 65 times from its capacitors and wiring and about 370 times with the gates of its 79 sources, which the plan counts. Every A2 unit has two TOP2 plates and one VBPC plate, 42.2 and 1.62 pF. VBPC keeps the generator's smallest plate there, because each picofarad on VBPC lengthens start-up by about 0.5 us, and the VSS shields of the A2 bit lines give it 70 fF to VSS.
     - the extraction of pecarry_lsb, and supply_ripple, vss_ripple and startup at every corner
   * - 31
     - The rows alternated 6.6 and 10.9 um apart and eleven rows could not pair about the centre, so A1's centroid sat 1.46 um below the array centre. The trim's 17 A1-type sources and its zero point were not in the drawn core at all.
     - minor now, grows with the 12-bit
     - The LSB core has ten rows at one pitch and is point-symmetric about its centre, so every group's centroid sits on the centre except bit 0, whose single unit is half a pitch off (8.38 um in x, 1.95 um in y). The A2 array is point-symmetric with bit 5 at its centre, and its script checks that every group's centroid lies on the centre. The trim units and the zero point are still drawn nowhere, since pecarry_trim is not drawn.
     - the placement tables and the centroid check of layout/pecarry_msb.tcl at every `make layout`; the trim units stand in signoff/pending
   * - 32
     - An integrator could not place or trim the macro from the documents. IREF's tolerance, pin voltage and source impedance, the power-up order, clock stop, pin loads and worst-corner current were missing, and so were the trim reading, its resolution, the settling wait and the storage of the code after reset.
     - costs adoption
     - The datasheet has an Integration section (drawn areas, the pins of both cores, IREF, power-up, clock stop, input loads and supply current at every corner) and a section on trimming on a tester. `make layout` prints one line a core and keeps Magic's messages in a log, and the generated pages name their commit. No LEF of the whole macro exists, because only two cores are drawn.
     - `make integration` (pin-load bench and the power bench at every corner, outside CI); the startup bench for the power-up order and the stopped clock
   * - 33
     - The SFDR row was judged on a model with one delay and one step response, bit 9's, for every bit. On a 10.16 MHz tone the transistors averaged over each clock period gave 65.96 dBc at tt against the model's 70.89.
     - the stretch row's figure was optimistic
     - The model takes a delay and a rise for each bit from that bit's own switch current in a step of the whole current path, and every bit shares the ring and tail of the whole output. The tone bench plays the tone through the macro's real inputs on the nominal die at tt and ff_hot, and prints the transistors' SFDR beside the model's on the same codes. Rows hold the transistors to 60 dBc and the two within 3 dB. Before the glitch repair the bench gave 66.02 dBc against the per-bit model's 63.32 (the one-delay model read 70.78). In the CI run of commit d3d6e1f the transistors give 70.80 dBc and the model 69.18 dBc, 1.62 dB apart, and a scratch run of the same bench at ss_cold gave 71.12 against 68.69 dBc.
     - sfdr_transistors and sfdr_model_agreement in the tone bench at tt and ff_hot
   * - 34
     - The model's delay was short for every bit at ss_cold, because the slice deck's clock buffer drove one latch where the macro's drives ten.
     - costs model agreement
     - The step deck that the model's delays come from has the clock buffer and all ten latches, drivers and switch pairs of the macro.
     - linearity at every corner (the model's parameters) and the tone bench at tt and ff_hot
   * - 35
     - A deck copied out of a linearity run and rerun by hand drew a different die, because ngspice ran without the run's start-up file (compatibility mode hsa).
     - a check that could silently run wrong
     - Every ngspice process that a bench starts itself fails unless ngspice reports compatibility mode hsa: the static current path, the step deck and the tone deck.
     - linearity, headroom, tone and trim_procedure, which all start their own ngspice
   * - 36
     - current_path::measure_code left a plot behind for every operating point, and ngspice slowed as they piled up (512 readings took 455 s, 46 s with a cleanup).
     - costs any longer sweep
     - Every reading ends with `destroy all`.
     - linearity, headroom and trim_procedure, which read their codes through current_path
   * - 37
     - TS trims the 255 to 256 carry, which holds one A3 unit, so it pins every A3 unit to that unit's error, and T11 must correct 2048 times the difference between bit 11's mean unit and bit 8's unit. Its sigma is near 2.0 LSB12, and a die whose bit 8 unit alone is 0.21 % low needs T11 below code 0. A five-bit T11 rejected 5 % of dice this way.
     - blocks dnl_carry_trimmed of Pecarry12
     - T11 has six bits, zero at code 32, and spans -8.00 to +7.75 LSB12 (pecarry12_trim).
     - tests t11-1 to t11-3 and span-7 to span-9 of the Pecarry12 trim rules (tests/trim12.test); dnl_carry_trimmed and carries_trimmed of Pecarry12 at three corners and ten seeds
   * - 38
     - A first pass usually moves a trim from 16 to 15, which swaps the top bit (four A1 units) for the four lower bits (eight more). At 1.3 to 2 % A1 units that step has a sigma of 14 to 21 % of 0.25 LSB12, so a 0.19 LSB12 step falls below a 0.2 to 0.3 window and a good die is rejected.
     - blocks the same rows
     - The 12-bit trim rules accept a measured step of 0.1 to 0.4 LSB12, which still rejects a dead, reversed or doubled step.
     - tests step-1 to step-7 of tests/trim12.test, including a die whose step at code 15 is 0.19 LSB12
   * - 39
     - The A2 gate line (about 95 pF) on a 16 uA reference would take about 12 us to reach 0.5 LSB12, against the 10 us start-up row, and the A1 line about 5 us.
     - blocks startup
     - The A2 reference runs at 96 uA (CM12 at 1:24) and the A1 reference at 32 uA. The first circuit still missed the row at tt by 0.06 us, because A11's 4 uA charged about 40 pF of CM12 gates on TOP1, so the CM12 units were made four times smaller (Design notes, section "Pecarry12 start-up waited for TOP1").
     - startup of Pecarry12 at every corner
   * - 40
     - Junctions from the VDD wells onto the bit nodes come to about 165 fF, which alone gives 24 uV under the ripple, and the gate lines, VH and the CS2 loop gave 20 to 49 uV more in the 10-bit, against 25 uV (0.5 LSB12).
     - blocks supply_ripple
     - The bit trims inject under an A3 unit's cascode, where the node follows VDD. The ripple bench prints the swing of every contributor. The first circuit still misses both ripple rows, and they stand in signoff/pending with their figures.
     - supply_ripple and vss_ripple of Pecarry12 at every corner (not met)
   * - 41
     - The 10-bit's VH follower gives a code-0 spread of 0.17 to 0.20 LSB12, at the 0.2 LSB12 of the memory row.
     - costs margin
     - The VH follower runs at 400 uA with 8 pF on VH (pecarry12_bias).
     - memory of Pecarry12 at every corner
   * - 42
     - With the linearity bench at about 58 operating points a run over 70 runs, and a long settling deck, the 12-bit configuration would take 35 to 45 minutes on 8 cores beside the 10-bit's.
     - costs the CI aim
     - Each linearity run reads the four trims through at most 26 tester readings and takes 13 operating points for each set of bit weights (about 10 to 20 CPU seconds a run). Each deck stays under five CPU minutes.
     - .ci/run prints its wall time
   * - 43
     - A 0.25 uA A1 unit needs at least 14 um2 of gate to stay within 2 %, and with the drawing overhead of the 10-bit core the macro comes to 0.11 to 0.12 mm2.
     - minor
     - The A1 unit is 0.75 um by 19 um (14.25 um2). The area budget is 0.12 mm2.
     - not built yet: the 12-bit cores are not drawn (pending keys pecarry12_lsb_layout and pecarry12_mid_layout)
   * - 44
     - On the tone bench's record (13 cycles in 128 samples, nominal die), ff_hot gave 66.73 dBc on the transistors against 70.92 on the model, and the agreement row ran at tt alone. The worst spur was the third harmonic, in quadrature with the signal. The static transfer agreed with the model, so the spur is dynamic: the transistors' record less the static record held it at -74.8 dBc at tt and -67.3 at ff_hot.
     - costs margin, hidden by a tt-only row
     - The tone bench prints the static record's SFDR and the dynamic spur, the dynamic_spur row holds it to -74 dBc, and the tone rows run at tt and ff_hot. The cause was found by experiment (Design notes, sections "Dynamic spur from the bit nodes of the top bits" and "Switch wells of the top bits on their own bias"). The 0.375 um switches of bits 6 to 9 left -68.98 dBc at ff_hot (tone bench on commit 302d8e7); their wells now sit on VW, one lvt Vsg below VDD, and the spur is -79.34 dBc at tt and -75.26 dBc at ff_hot (tone bench on commit 0ebe535, rows 49 and 50).
     - dynamic_spur, sfdr_transistors and sfdr_model_agreement at tt and ff_hot
   * - 45
     - The production trim rejected seed 1 for a measured step of 0.324 LSB against the window 0.2 to 0.3, though its trimmed carry was 0.184 LSB.
     - loses a good die
     - The step window is 0.17 to 0.40 LSB (row 53).
     - tests step-2 and step-4 to step-10 of tests/trim_procedure.test; `make trim-seeds` (Production trim page)
   * - 46
     - The lengthened A2 reference cascodes left the reference sources 10 to 18 mV of Vds away from the units, and the nominal carry at ss_cold_low moved from -0.030 to -0.069 LSB.
     - costs margin
     - The reference cascodes are 180 um by 2 um (row 51).
     - the headroom bench prints a2_reference_vds_offset_mv at every corner it runs
   * - 47
     - With TERM unset, ngspice prints bare prompt lines and scrolled echoes of long commands, and the headroom bench stopped on them at every corner. CI stayed green only because the headroom row was pending.
     - a check that fails on a fresh machine
     - The shared headroom parser skips a bare prompt and an echo only when it ends a command that was sent, for both macros. The other readers of ngspice's output (the current-path session, the output and VH readings, the A2 source readings) match their own lines and were read for the same fault. CI runs with TERM unset.
     - tests read-7 to read-9 of tests/headroom.test and read-1 of tests/pecarry12_headroom.test; the headroom row of .ci/run, which runs with TERM unset
   * - 48
     - Full scale spans 1004 to 1033 uA over the corners, and xmn4's 3.6 to 4.0 uA, which returns through the A1 reference, follows VBPC.
     - minor
     - No resize (row 52).
     - full_scale at every corner
   * - 49
     - A standard-threshold switch keeps saturation hot but lifts the bit node from 0.781 to 1.313 V at -40 C, above the A2 source-cascode node.
     - would block function and every carry row cold
     - The switches stay lvt. Bits 0 to 5 keep their well on the bit node, and bits 6 to 9 have theirs on VW, which meets the bit nodes at ss_cold_low (row 50).
     - function and the carry rows at ss_cold and ss_cold_low; the headroom bench prints the bit nodes
   * - 50
     - A switch well on VDD saturates the switch at ff_hot but lifts the bit node 95 mV at -40 C, starving the VH replica at ss_cold_low and moving 44 fF of junction a side onto VDD.
     - would block headroom
     - Switches of 0.375 um on bits 6 to 9 lifted the highest bit node at ss_cold_low from 0.781 to 0.808 V and still missed the dynamic spur at ff_hot, and sizing could not do better at that bit node (Design notes). Bits 6 to 9 now keep 0.35 um switches with their earlier drivers, and their wells sit on VW, one lvt Vsg below VDD: 0.77 V at ss_cold_low, where it meets the bit nodes, and 1.43 V at ff_hot. This departs from the well on the bit node for those four bits. The highest bit node at ss_cold_low is 0.782 V, VH sits at least 0.169 V above the bit nodes, and supply_ripple is 0.356 LSB at ss_cold_low. The glitch area is 0.080 to 0.136 pV s over the corners (single benches on commit 0ebe535).
     - headroom (vh_over_bits_v), glitch, settling, memory, supply_ripple and vss_ripple at every corner
   * - 51
     - Resizing the A2 reference cascodes can't bring the reference sources within 3 mV of the units at every corner, because TOP2 less the bit node swings from +0.68 V (ff_hot) to -0.26 V (ss_cold_low).
     - the proposed figure was out of reach
     - 184.8 um by 2 um in 24 fingers gave -11.20 mV (ff_hot) to +10.92 mV (ss_cold), and -10.21 to +12.09 mV with the 0.375 um switches (headroom bench on commit 302d8e7). With the switch wells of row 50 the spread narrowed, and 180 um by 2 um in 24 fingers gives -9.59 mV (ff_hot) to +9.73 mV (ss_cold), +2.84 mV at ff, 1.62 V and 110 C, with 0.135 V of cascode margin at ff_hot (headroom bench on commit 0ebe535). No loop is built.
     - a2_reference_vds_offset_mv of the headroom bench at every corner
   * - 52
     - Re-centring full scale at tt would tune the macro to the bench's reference leak, since the 20 Mohm shunt takes 44.7 nA at the 0.894 V pin.
     - minor
     - No resize. The function bench prints the pin voltage, the current that reaches IREF and full scale over that current, and the datasheet gives them at every corner.
     - iref_pin_v, iref_in_ua and full_scale_per_iref of the function bench at every corner
   * - 53
     - A window of 0.1 to 0.4 would also accept a halved step, and 70 dBc on the transistors is out of reach on this record, whose ideal codes give 69.98 dBc.
     - minor
     - The window is 0.17 to 0.40 LSB, and dynamic linearity is judged against the static record (row 44).
     - tests step-9 and step-10 of tests/trim_procedure.test (halved and doubled steps); dynamic_spur
