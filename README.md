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

Every figure below comes from the schematic, that is the transistors of every block with their junction areas and estimated wire loads, simulated in ngspice at the typical corner (tt, 1.8 V, 25 C). Each was made by `signoff sim signoff/pecarry.toml BENCH --corner tt`, and the Run column names the bench. Rows under mismatch give the worst of the ten fixed seeds.

| Row | Figure at tt | Limit | Run |
|---|---|---|---|
| Whole DAC at 100 MS/s, settled error from the endpoint line (function_tt, function) | 0.53 LSB | at most 1.0 LSB | function, schematic |
| Full-scale current from codes 0 and 1023 (full_scale, the project's own row) | 1034.5 uA | 972 to 1074 uA | function, schematic |
| Bit-9 source and cascode Vsd at code 1023 | 0.51 V and 0.67 V | | function, schematic |
| Power-up settling after the 1 us ramp (startup) | 3.19 us | at most 10 us | startup, schematic |
| Full scale after power-up, from its own operating point (startup_full_scale, the project's own row) | 1034.2 uA | 972 to 1074 uA | startup, schematic |
| Major-carry DNL after trim, ten seeds (dnl_carry_trimmed) | 0.11 LSB | at most 0.7 LSB | linearity, schematic |
| Major-carry DNL before trim, ten seeds (dnl_carry_untrimmed, stretch) | 0.37 LSB | at most 1.0 LSB | linearity, schematic |
| Full-scale step settling to 0.5 LSB (settling) | 1.69 ns | at most 6.0 ns | settling, schematic |
| Output error under 50 mV, 10 MHz supply ripple (supply_ripple) | 0.33 LSB | at most 0.5 LSB | ripple, schematic |
| Phase margin of the CS2 equalising loop (ota_phase_margin) | 77.5 deg | at least 55 deg | ota_stb, schematic |
| Input pair Vsd minus Vdsat of the OTA | 0.37 V | | ota_stb, schematic |
| Power with random codes at 100 MS/s (power) | 2.55 mW | at most 5.0 mW | power, schematic |
| INL after trim (inl_trimmed), model against transistors on the carry (model_carry_agreement), SFDR (sfdr, stretch) | not measured | | the real-number model is not built yet |
| Register logic bench, reset test, route and slack (logic rows) | not measured | | pecarry_ctrl is not built yet |

The same benches run at ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 110 C) in `signoff run`. The rows that are not measured yet, and the parts not built yet, are listed in signoff/pending with their reasons.

## Commands

| Command | What it does |
|---|---|
| `make` | runs the whole DAC at 100 MS/s at tt (function bench) and the trim of the nominal die (linearity bench without mismatch), then prints their figures as a table |
| `make check` | runs the Tcl tests, then `signoff run signoff/pecarry.toml`, then prints signoff/pending |

## Tools

The project needs ngspice 45, tclsh 8.6 with tcllib, and `signoff`, the sign-off command installed on the machine. Only the last line SIGNOFF PASS of `signoff run` means signed off. SIGNOFF OPEN means that every failure is on the pending list.
