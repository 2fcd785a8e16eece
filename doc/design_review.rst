Design review
=============

The plan of Pecarry was reviewed before any circuit was drawn. The reviewers had only the specification and the plan, worked concrete cases through it by hand, and reported each fault with its failing case. The figures in the failing cases are those hand calculations from the kit's model parameters, not simulations. The table keeps every finding, the fix that the plan took and the test or run in this project that covers it. A second reading of the plan and the specification later added two verification cases, which are at the end of the table.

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
     - inl_trimmed, which waits for the real-number model and is listed in signoff/pending
   * - 4
     - A die read at -3.95 LSB needed code 32, which wrapped to 0. A die near zero kept code 16 and a second pass divided by a step measured over no change. The endpoint LSB moved with the trimmed error.
     - blocks the trim rules
     - The carry is read in A1 units. The die is rejected outside codes 0 to 31, for a step outside 0.2 to 0.3 LSB, or for a missing or garbled reading. The code is clamped, and no second pass runs when the code did not change.
     - tests/trim.test with these cases on synthetic tables; dnl_carry_trimmed in the linearity bench
   * - 5
     - Register logic launching D from rising-edge flops changed D 0.2 to 0.5 ns after the edge and raced the macro's latches, while its slack rows looked only inside the logic.
     - blocks use with the logic
     - pecarry_ctrl launches D and T from falling-edge flops, constrained to 2 ns setup and hold against the rising edge.
     - logic_slack_slow, logic_slack_fast and logic_bench, which wait for pecarry_ctrl and are listed in signoff/pending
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
     - The ripple bench stops the clock after loading code 1023, the planted fault reruns only the short ota_stb bench, and a linearity run stays under one CPU minute.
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
