# Design notes

These notes keep each design failure met while the first circuit of Pecarry was built, with its cause and the fix that was taken. Figures come from `signoff sim` runs on the schematic at the corner named, with the bench named where it is one of the project's. The first four failures were met before the benches took their present form, and their figures are from those earlier runs.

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
