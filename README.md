# ellwakefilter

ellwakefilter is the baseband channel filter of a duty-cycled wake-up receiver. It is a fully
differential second-order Butterworth low-pass with a 250 kHz corner, built as a
switched-R-MOSFET-C biquad on IHP SG13G2 (sg13_lv devices, rppd resistors, cap_cmim capacitors).
It runs from 1.08 V to 1.32 V over -20 C to 85 C.

Each branch resistor reaches its opamp's virtual ground through a switch M1 that closes while phi
is high, and is grounded by M2 while phib is high, so each branch averages R/d for a duty cycle d
of the 32 MHz switch clock. A master loop locks d so that an R-MOSFET branch matches a switched
capacitor Csc clocked at 4 MHz. The corner then depends only on the ratio Csc/C and the reference
period, and a 5-bit Csc array trims what is left.

```
 inp/inn --Rin--X1--M1--> [opamp1 + cmfb1] --out1-- R2 --X2--M1--> [opamp2 + cmfb2] --+--> outp/outn
                |  RQ from out1 (straight), Rfb from out2 (crossed); C1, C2, Rb; M2 on phib
                |  master: vmp/vmn --R--M1--> [opamp3 + cmfb3] <-- Csc arrays (trim) on phi1r/phi2r
                +---------------------------------|--------------------------------------------
                                                  v vctrl (ellwake_master)
 clk 32 MHz ---> NOR2(pd) --> clock gate(run) --> ellwake_dutygen --> phi, phib
 clk_ref 4 MHz -> NOR2(pd) --> clock gate(run) --> ellwake_refphase --> phi1r, phi2r
 pd, en --> run (kit cells)                        ellwake_bias(pd) --> vbp, vbpc, vbn, vbnc
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | differential input, common mode 0.4 V |
| outp, outn | output | differential output, common mode 0.4 V, 2 pF load each |
| vcm | input | 0.4 V common-mode reference |
| clk | input | 32 MHz switch clock, 50% duty |
| clk_ref | input | 4 MHz reference clock |
| pd | input | power-down, active high, overrides en |
| en | input | enable, active high, asynchronous |
| trim0 to trim4 | input | Csc trim code, binary, code 16 nominal |

| Mode | pd | en | State |
|---|---|---|---|
| Power-down | 1 | x | bias, start-up and every switch off, both clocks blocked at their first gate |
| Standby | 0 | 0 | bias, opamps and CMFB on, phi held high and phib low, master reset, outputs at vcm |
| Run | 0 | 1 | clocks running, master released, d locked |

## Results

Every figure below comes from the schematic netlists in `design/` (no layout is extracted yet),
simulated in ngspice 45 by the clean-clone CI run (`.ci/run`, `signoff run signoff/ellwakefilter.toml`)
of commit 59cf0f2 on 2026-12-22, at trim code 16, because the trim search is not built yet. Typical
is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -20 C; fast is ff, 1.32 V, 85 C. `signoff/pending` lists
what is not met or not built.

| Figure | Typical | Slow | Fast | Limit | Bench |
|---|---|---|---|---|---|
| Corner, fitted step (kHz) | 251.3 | 253.5 | 247.0 | 235 to 265 | filter |
| Pole Q | 0.724 | 0.733 | 0.712 | 0.665 to 0.750 | filter |
| Wake-up from enable (us) | 3.25 | 2.25 | 5.0 | 12 | filter |
| Active supply current (uA) | 632 | 406 | 991 | 1000 at typical | filter |
| Least CMFB tail voltage (mV) | 575 | 413 | 742 | 100 | filter |
| Locked duty cycle | 0.529 | 0.640 | 0.435 | | filter |
| Corner in mismatch samples 1, 5, 6, 7, 8 (kHz) | 254.4, 250.1, 254.9, 260.7, 248.9 | | | 235 to 265 | filter |
| Phase margin, integrators and master (deg) | 74.9 to 94.9 | 75.3 to 93.6 | 73.1 to 95.1 | 55 | stability |
| Phase margin, CMFB loops (deg) | 67.3 to 72.3 | 68.2 to 72.9 | 65.5 to 70.9 | 55 | stability |
| Output noise, 1 kHz to 250 kHz (uVrms, .noise estimate) | 309 | | | 200 | noise |
| Power-down current (uA) | 0.017 | 0.000 | 0.616 | 2 | powerdown |
| Bias current 5 us after pd falls (uA) | 6.66 | 4.42 | 9.78 | 2 minimum | startup |
| Trim step (% of Csc at code 16) | 1.10 | 1.10 | 1.09 | 0.5 to 1.5 | csc |
| Trim span below and above code 16 (%) | 17.6, 16.5 | 17.6, 16.5 | 17.5, 16.4 | 15 | csc |

The noise is a `.noise` estimate in the held on-phase, mapped to the switched circuit as Section V of
Kurahashi et al., "Design of Low-Voltage Highly Linear Switched-R-MOSFET-C Filters" (IEEE JSSC,
2007), describes. Its amplifier part (287 uV) is twice its budget and is not met.

## Running it

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, tclsh with tcllib, make,
and `signoff`, the sign-off command of the workplace (`signoff help`). The project writes
circuits, benches and measurements; `signoff` runs the benches at each corner and judges every
figure against the locked limits. Only a run that ends in SIGNOFF PASS is signed off. A run that
ends in SIGNOFF OPEN has failed only on rows listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | the whole filter at the typical corner; prints the corner, Q, wake-up and current with the netlist used |
| `make test` | the tcltest cases of the measurement procedures |
| `make check` | tests, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make core` | writes `design/ellwake_core.sp` again from `design/make_core.tcl` |
| `make cases` | writes the synthetic test records in `tests/cases/` again |
| `make lock` | copies the locked limits from the shared lock folder beside the configuration |

## Layout of the project

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit per block, and the top `ellwakefilter.sp` |
| `benches/` | the filter, stability, noise, powerdown, startup and csc benches |
| `measure/` | Tcl measurement procedures: step fit, duty cycle, wake-up, noise mapping, loop gain |
| `tests/` | tcltest cases and the synthetic records they read |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
