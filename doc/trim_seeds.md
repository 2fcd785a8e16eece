`make trim-seeds` generates this page with tcl/trim_seeds.tcl from the logs of its runs, and you should not edit it by hand.

# Production trim over 200 seeds

The production trim procedure (tcl/trim_procedure.tcl) ran on 200 mismatch seeds of the static current path at the tt corner. Each die was trimmed at 25 C and 1.8 V in a separate ngspice run. The LSB core and the A2 array are simulated from their extracted layouts, because the configuration gives their layouts, and every other block from its schematic. The seeds are 1 to 200, one for each signoff sample, and the runs were made on commit 6b13d3d with this command:

    signoff sim benches/trim_seeds.toml trim_procedure --corner tt --samples 200 -j 3 --out build/trim_seeds

The configuration benches/trim_seeds.toml includes signoff/pecarry.toml and adds the trim_procedure bench, which lists the cells of the linearity bench. The carries below are the procedure's own readings at 25 C and 1.8 V, in LSB of array A1 (LSB1, that is (I31 - I0)/31), given as magnitudes. The untrimmed carry is read at trim code 16 and the trimmed carry after the last pass.

## Bins

| Bin | Dice |
|---|---|
| PASS | 200 |
| REJECT_SPAN | 0 |
| REJECT_STEP | 0 |
| REJECT_FINAL | 0 |
| REJECT_READING | 0 |

Of the 200 dice that passed, 73 dice kept code 16, 122 dice needed one trim pass and 5 dice needed two. Their trim codes run from 13 to 19.

The trim step measured between the first two readings ran from 0.226 to 0.306 LSB1 a code over the 127 dice that took a pass.

## Carry

| Carry | Dice read | Worst | Seed of the worst | Above 0.5 LSB | Above 0.7 LSB |
|---|---|---|---|---|---|
| Untrimmed | 200 | 0.7854 LSB | 101 | 10 | 2 |
| Trimmed | 200 | 0.1451 LSB | 64 | 0 | 0 |

## Seeds rejected or above 0.7 LSB

No seed was rejected, and every trimmed carry is within 0.7 LSB.
