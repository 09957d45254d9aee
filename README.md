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

## Pins and datasheet

The datasheet (`doc/datasheet.rst`) gives the pins, modes, trim, corner spread before and after
trim, the main figures at each corner and the area. In power-down and standby phi1r is held high,
so the Csc top plates sit on the master drive. A deselected trim cell is shorted plate to plate, so
no node of the core floats in any mode.

## Controller

ellwake_ctrl (`design/ellwake_ctrl.sv`, synthesisable SystemVerilog) counts rising edges of the
gated reference clock while run is high and raises ready on the 24th, 5.75 to 6 us after run rises.
It is not instanced in the top netlist ellwakefilter, which has no ready pin.
The slowest whole-circuit wake-up in the datasheet is 4.0 us (slow), so ready comes well after
the corner has settled and before the filter bench's input step 6.5 us after enable. run low clears
the count and ready asynchronously, so en falling or pd rising at any time restarts the count.

| Port | Direction | Description |
|---|---|---|
| clk | input | refg, clk_ref after the top's NOR2 with pd and clock gate, so it toggles only while run is high |
| run | input | en and not pd, from kit cells in the top; low clears every flop |
| ready | output | high from the 24th rising edge of clk after run rises until run falls |

The clock gate latches run while its clock is low, and the counter's flops see run directly. A run
edge that arrives within the gate's setup time can therefore be taken by one and not the other,
which moves ready by one reference period.

| Bench | Contents | Figures |
|---|---|---|
| logic | `benches/logic/ctrl_tb.sv`, a self-checking testbench around the filter model in Icarus (ready against the count of reference edges and against the model's duty cycle, en toggled mid-count, pd over en), and `benches/logic/reset_tb.sv`, a reset test from an unknown start on the RTL and on the controller synthesised onto the kit cells' Verilog models | failures, unknown_outputs |
| flow | the kit's stock OpenROAD flow for ihp-sg13g2 at slow and fast with a 5% derate, set up in `benches/flow/` | slack_ns, violations |

You run either with `signoff sim signoff/ellwakefilter.toml logic` (or `flow`). The flow run of
2026-12-24 (`signoff sim`, 64 s, 78 s of CPU) read a worst slack of 0.110 ns (hold at fast, setup
124.6 ns) and no routing, antenna or unrouted-net violation. The logic bench takes about 4 s of
CPU.

`benches/ctrl.tcl` runs the RTL in Icarus on the top's refg and run as the filter bench recorded
them: it reads each net at half the supply, with crossings interpolated between time points, and
returns ready as a waveform. The filter bench's wake and standby variants record xdut.refg and
xdut.run and replay the controller after ngspice, because it loads neither net and ngspice's
event-driven bridges add about half again to a run's time points (design notes, Controller in the
whole-circuit runs). ready is the flop's output, with no output buffer or pin load.
It prints the time from enable to ready, its margin over the measured wake-up, and the number of
times ready falls again before the run ends, which the project rows ready_after_wake (at least 0),
ready_in_time (at most 12 us) and ready_held (no fall) hold. The controller's flops are not in any
transistor deck, so the power-down bench does not include the controller and its leakage is not
simulated.
In power-down its clock is blocked at the top's NOR2 with pd.

## Results

The whole-circuit benches simulate the schematic blocks in `design/` around the drawn core's
extraction (`make build`), in ngspice 45. The datasheet gives the main figures. The figures below
are the benches' further results, from the clean-clone CI run of commit 6a8d379 (`.ci/run`, empty
HOME, 8 cores, 2026-12-27). The wake runs use the code of the trim search (15 at each corner), and
the standby and trim-ends runs code 16. In that run ngspice stopped the trap run of mismatch sample 8
at 2.157 us, and its figures come from the gear run that the bench made next. `signoff/pending`
lists what is not met or not built.

| Figure | Typical | Slow | Fast | Limit | Bench |
|---|---|---|---|---|---|
| Corner in mismatch samples 1 to 8, code 15 (kHz) | 251.2, 247.5, 247.4, 250.2, 248.2, 248.2, 244.9, 248.8 | | | 235 to 265 | filter |
| Wake-up in mismatch samples 1 to 8 (us) | 2.0, 2.75, 2.25, 4.0, 2.25, 2.25, 2.25, 2.5 | | | | filter |
| Wake-up from standby's steady state, en alone (us) | 1.75 | | | 12 | wake_standby |
| Margin of ready over the wake-up (us) | 3.63 | 1.88 | 2.13 | 0, project row ready_after_wake | filter |
| Margin of ready over the wake-up from standby (us) | 4.13 | | | | wake_standby |
| Differential output offset with 1 mV in (mV) | 0.87 | 0.89 | 0.86 | 20, project row loop_sign | filter |
| Same, mismatch samples 1 to 8 (mV) | -2.8, -7.5, -0.7, 7.6, 0.2, -6.8, -1.6, 2.3 | | | | filter |
| vcm pin load in run (uA) | 11.1 | 10.2 | 12.3 | | filter |
| Locked duty cycle below code 16 at code 0, above it at code 31 (%) | | 19.48, 15.92 | 18.45, 17.28 | 15 | trim_ends |
| Duty cycle with a phi edge in every period, lowest and highest | 0.188, 0.937 | 0.279, 0.901 | 0.149, 0.993 | at most 0.30, at least 0.75 | dutygen |
| Csc top plate residual 3 ns before the end of each reference phase, whole circuit (% of the step) | 1.007 | 0.543 | 0.276 | printed only | filter |
| Csc differential residual at the end of the sample and dump phases, core alone (%) | 0.037, 0.237 | 0.195, 0.221 | 0.014, 0.076 | 0.1, project row csc_settling | packet |
| Phase margin, integrators and master, on, released and off cases (deg) | 75.7 to 96.9 | 74.5 to 96.0 | 74.1 to 94.6 | 55 | stability |
| Phase margin, CMFB loops, same cases (deg) | 68.6 to 73.7 | 71.6 to 76.5 | 65.0 to 70.4 | 55 | stability |
| Trim step, drawn core (% of Csc at code 16) | 1.10 to 1.27 | 1.11 to 1.27 | 1.09 to 1.28 | 0.5 to 1.5 | csc |
| Trim span below and above code 16, drawn core (%) | 18.4, 17.1 | 18.5, 17.2 | 18.3, 17.0 | 15 | csc |

The core is drawn as two mirror halves, so each p net has the same neighbours as its n twin, and
the top netlist crosses each Rfb string and each Csc sample drive to the other side through the
core ports fbp, fbn, samplep and samplen (design notes, Core redrawn as mirror halves). Its
whole-circuit runs take trap with steps of at most 0.35 ns, because at 1 ns and at 0.5 ns some of
them stopped in ngspice (design notes, Stops on the mirrored core). A run that ngspice still stops
with 'timestep too small' is made once more with gear at the same steps, and the bench prints where
the trap run ended; its log stays in the run folder as `filter_trap.log`. The datasheet gives the
core's area, and `doc/core.png` shows it.

## Noise estimate

ngspice has no periodic noise analysis, so the noise bench runs `.noise` with phi held high, where
each branch is a plain resistor R and the held filter's corner lies at f0/d. Each class of sources
is integrated over the mapped band, 1 kHz/d to 250 kHz/d, and weighted as Section V of Kurahashi et
al., "Design of Low-Voltage Highly Linear Switched-R-MOSFET-C Filters" (IEEE JSSC, 2007), gives.
The figure is an estimate, and is stated as such.

| Sources | Weight | Reason |
|---|---|---|
| Branch resistors and switches, white | 1 | Switching folds their noise from the clock harmonics with weights that sum to 1/d, and the switched transfer at f is the held one at f/d. Substituting f = d u in the band integral brings out d, which cancels the 1/d. |
| Branch resistors, flicker | 1 | Flicker noise does not fold. A 1/f density keeps its integral when the band is scaled by d. |
| Rb | 1/d | Rb is never switched, and it reaches the output through a transimpedance that is 1/d times the held one at f/d. The density rises by 1/d^2, and the band scaling returns d. |
| Amplifiers | 1.25/d | The amplifiers see Rb's 1/d, and their white noise folds through the switched branches by (1/d + 3)/4 against the continuous filter, which is 1.25 at d = 0.5. |

A continuous-time copy of the noise deck at d = 0.5 (every branch doubled, run once outside the
benches on 2026-12-23, not committed) agrees with the mapping for the
branches and Rb, and reads the amplifiers lower than the mapping does (62 uV of flicker against
75 uV, and at most 49 uV of white noise against 75 uV). Amplifier flicker that reaches the output
through Rb has an exact weight of 1/d^2, above the mapping's 1.25/d, so the mapping reads high on the
whole filter but is not a bound for every single source.

## Model

`model/ellwake_model.sv` is a real-number SystemVerilog model of the whole filter, run in Icarus
(`iverilog -g2012`). It steps with the 32 MHz clock. At each rising clk edge the duty-cycle
generator's d is taken from vctrl, and phi is high for d of the period. Each phase is propagated by
the trapezoidal rule in at least eight substeps, with the opamp characteristics linearised at the
start of each substep, so the opamps' settling within a phase, duty-cycle averaging and clock
mixing appear. All voltages are differential and every branch value is one side's.

While phi is high, each branch resistor (with its switch M1) feeds its opamp's virtual ground, and
while phib is high it feeds nothing. Rb, C1, C2 and the virtual-ground capacitance act in both
phases. Each opamp (two integrators and the master) is one pole with a DC gain, a GBW and an odd
output characteristic, a ve = vo (1 + k3 vo^2 + k5 vo^4). The master is its charge balance: the
R-MOSFET branch Rm while phi is high, and Csc, sampled on the crossed drive while clk_ref is high,
shares its charge with the master's virtual ground when clk_ref falls. vctrl is the master output
through the smoothing pole, and d comes from the generator's table of d against vctrl. In
power-down and standby (run = en and not pd, low) the master is reset, d holds its value at vctrl =
0, and vout is 0.

| Port | Direction | Description |
|---|---|---|
| clk | input | 32 MHz switch clock |
| clk_ref | input | 4 MHz reference clock |
| pd, en | input | power-down and enable, as the pins |
| trim[4:0] | input | Csc trim code |
| vin | input, real | differential input (V) |
| vout | output, real | differential output (V) |
| duty | output, real | duty cycle of the last 32 MHz period |

The parameters are read at time 0 from the file given by `+params=FILE`, one "name value" line
each in SI units. An unknown name or an impossible value stops the model. Without the file the
model uses the design's values from the netlists' sizes with ideal-ish opamps (80 dB, 25 MHz), so a
bench that runs no ngspice still works.

| Parameters | Meaning | Block simulation (`benches/blocks.tcl`) |
|---|---|---|
| r_in, r_q, r_fb, r_2, r_m | branch resistances with M1, one side | extracted core, on-phase, AC at 1 kHz |
| r_b1, r_b2 | virtual-ground bias resistors | extracted core, off-phase, AC at 1 kHz |
| c_1, c_2 | integrating capacitors with wiring | extracted core, off-phase, AC at 1 MHz |
| c_vg1, c_vg2, c_vgm | virtual ground to ground, core and opamp input | extracted core and opamp decks, 1 MHz |
| csc_0 to csc_31 | Csc at each code | extracted core, dump phase against sample phase, 1 MHz |
| c_i, tau_smooth | master integrating capacitor and vctrl smoothing | ellwake_master, AC |
| integrator1_*, integrator2_*, master_* | gain, gbw, k3, k5 of each opamp | opamp with CMFB and bias under its filter load: AC and a closed-loop DC sweep |
| duty_points, duty_ctrl_N, duty_value_N | d against vctrl | ellwake_dutygen behind the clock entry, 13 vctrl levels of 8 periods |
| v_drive, r_source | master drive (0.2 V, design value) and bench source resistance | set by the bench |

Each opamp's GBW is ten times the frequency where its open-loop gain falls through 10, because the
Miller feedforward flattens the response near unity gain (the crossing of 1 read 29 MHz where the
one-pole slope gives 21 MHz at typical). Every fit is a procedure in `measure/blockfit.tcl`, and
the block simulations run at the corner that signoff sets, through its header and netlist, in about
one minute of CPU.

The thd bench (`benches/thd.tcl`) runs the model at its corner with a 0.6 Vpp differential 10 kHz
tone through 500 ohm a side at trim code 16 and takes the THD over the last two of three periods.
The THD row is held at slow only.
The model has no voltage coefficient in its rppd branches and no switch nonlinearity, so its THD is
that of the fitted opamp characteristics alone.
`benches/modelfit.tcl` gives the model's corner from the step of the filter bench. The filter
bench runs it at each corner with that corner's block parameters and the run's trim code, and
prints model_error_pct, the distance of the model's corner from the transistors' in per cent. The
model reads the transistors' locked duty cycle within 1% at every corner, but its Q is 0.010 to
0.017 below theirs, so its corner reads low (design notes, Model Q below the transistors).
`make model-corners` runs the thd bench and the model's fit at each corner, outside CI.

| Figure (model) | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| THD, 0.6 Vpp differential 10 kHz, code 16 (dBc) | -108.4 | -122.5 | -105.9 | -60 at slow, stretch -70 | `make model-corners`, 2026-12-24 |
| Corner, fitted step, code 16 (kHz) | 248.75 | 248.23 | 249.43 | | `make model-corners`, 2026-12-24 |
| Corner below the transistors', code 15 (%) | 1.03 | 0.77 | 0.61 | 3 | CI run of 6a8d379 |
| Pole Q, code 16 | 0.703 | 0.711 | 0.697 | | `make model-corners`, 2026-12-24 |
| Locked duty cycle, code 16 | 0.5563 | 0.6667 | 0.4601 | | `make model-corners`, 2026-12-24 |

## Trim

`trim/trim.tcl` is the production trim search, described in the datasheet. `benches/trimcode.tcl`
runs it for the filter bench. It copies the run's header with the mismatch library dropped, at
1.2 V and 27 C, simulates the block parameters of that process corner, and runs the search on the
model in about 10 s of CPU after about 50 s of block simulation. The wake runs of the filter bench
use the code it returns, so each mismatch sample runs at the typical code. The standby and trim-ends
variants keep code 16, because they measure the wake-up and the trim range. The search found code
15 at typical, slow and fast (CI run of 6a8d379).

## Running it

You need ngspice 45, the IHP SG13G2 PDK under
`$PDK_ROOT/ihp-sg13g2`, tclsh with tcllib, make, Icarus Verilog 13 (`iverilog`, `vvp`), yosys, the
OpenROAD flow scripts in `$FLOW_HOME`, `$PYTHON_EXE` with the klayout module, ImageMagick 7
(`magick`, for `make plots` only), `patch`, `nice`, and `signoff`, the sign-off command of the workplace (`signoff
help`). The project writes circuits, benches and measurements; `signoff` runs the benches at each
corner and judges every figure against the locked limits. Only a run that ends in SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the core's extraction and runs one whole-filter transient at the typical corner, without mismatch samples, after the trim search on the model (about 32 min of CPU); prints every figure, the rows it reaches and the run's CPU time, and fails only when the run itself fails |
| `make test` | the tcltest cases of the measurement procedures, and of `layout/rules.py` on the core drawn from `layout/core.py` and on two planted layout faults |
| `make check` | tests, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make core` | writes `design/ellwake_core.sp` again from `design/make_core.tcl` |
| `make layout` | draws the core into `build/core/ellwake_core.gds` from `layout/core.py` |
| `make build` | the core netlist, its layout, and its extraction with couplings under 1 fF off the Csc cells moved to vss, parallel MOS fingers and parallel capacitors joined, and devices with every terminal on one net and nets that hold only capacitors to vss dropped (`build/core/ellwake_core.reduced.spice`), which the whole-circuit benches simulate |
| `make picture` | writes `doc/core.png` from the drawn core |
| `make cases` | writes the synthetic test records in `tests/cases/` again |
| `make lock` | copies the locked limits from the shared lock folder beside the configuration |
| `make plots` | writes the datasheet's row table (`doc/rows.rst`) and draws its plots (`doc/step.png`, `response.png`, `wakeup.png` and `trim.png`) from the runs of the last `make check`, with the model where a plot needs it (about 1 min of CPU); `RUN_NAME` names that run in the table |
| `make model-corners` | the thd bench and the model's fitted corner at each corner (about 7 min of CPU), outside CI |

## Continuous integration

`.ci/run` installs the packages that the checks use, checks the tools above, and runs `make check`.
`make check` runs `signoff run` on each configuration with `-j 64`, so that every run of a
configuration starts at once. signoff queues the benches in the order in which the rows name them,
the locked rows first, so with one run a core the two trim_ends runs, the longest of the sign-off,
would start only after the first eight filter runs had ended. The filter bench's wake and standby
runs take nice 10 instead, and the trim_ends runs and the short benches keep the processor first.
The filter configuration sets `patience = 2`, which doubles every time-out, because runs that share
the cores take longer from start to end. On the 8-core machine of 2026-12-26 the clean-clone CI run
of f2bd176 took 117 min and 701 CPU-min, because ngspice stopped one run late and its gear run set
the end. That of 6a8d379, with the input step 6.5 us after enable and ngspice stopping one run at
2.157 us, took 87 min and 649 CPU-min, so a machine of two cores would need over five hours
(design notes, CPU time; `signoff/pending`, filter_cpu).

## Layout of the project

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit per block, the top `ellwakefilter.sp`, and the controller `ellwake_ctrl.sv` |
| `benches/` | the filter, stability, noise, powerdown, startup, csc, packet, opamp and dutygen benches, the model's thd bench and block simulations, the controller's logic and flow benches, `ctrl.tcl`, which runs the controller on a whole-circuit record, and `trimcode.tcl`, which runs the trim search for the filter bench |
| `measure/` | Tcl measurement procedures: step fit, duty cycle, wake-up, noise mapping, loop gain, switched-capacitor settling, harmonic distortion and tone gain |
| `trim/` | the production trim search, which takes the filter's gain at 250 kHz from a measurement command, and its measurement on the model |
| `tests/` | tcltest cases, the synthetic records they read, and the planted faults in `tests/faults/` |
| `signoff/` | the filter's and the core's sign-off configurations, the locked limits and the pending list |
| `layout/` | the KLayout scripts that draw the core and its picture, `rules.py`, which checks two kit rules that the kit's DRC deck, as the sign-off runs it, passes over, and `reduce.tcl`, which reduces the core's extraction |
| `model/` | the real-number model and its Tcl driver (`model.tcl`) |
| `plot/` | the datasheet's plots, drawn through ImageMagick |
| `doc/` | datasheet, design review and design notes |
