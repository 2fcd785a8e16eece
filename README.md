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
   bit nodes X0..X9 -> [switch pairs, n-well on X] -> OUTP / OUTN    |
 CLK -> [clkbuf] -> [latch] x10 <- D[9:0]                            |
                      +-> [driver] x10 (on level VSS, off level VH) <+
```

## Results at typical

Every figure below comes from the schematic (transistors with estimated wire loads), from `signoff run signoff/pecarry.toml` at tt (1.8 V, 25 C).

| Row | Figure | Limit |
|---|---|---|
| ota_phase_margin | 77.5 deg | at least 55 deg |

Every other row of the specification is still open and is listed in signoff/pending with its reason.

## Commands

| Command | What it does |
|---|---|
| `make` | runs the main job, the whole DAC at typical |
| `make check` | runs the Tcl tests, then `signoff run signoff/pecarry.toml`, then prints signoff/pending |

## Tools

The project needs ngspice 45, tclsh 8.6 with tcllib, and `signoff`, the sign-off command installed on the machine. Only the last line SIGNOFF PASS of `signoff run` means signed off. SIGNOFF OPEN means that every failure is on the pending list.
