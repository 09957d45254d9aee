Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan, and again later from the plan and the specification alone. The first circuit was then
reviewed from its netlists, benches and runs at typical (F1 to F9), and the drawn core from a
clean-clone CI run, its filter records, the core's extraction and the measurement procedures run on
records of known answer (G1 to G8). Each of those findings was worked through with numbers. The
datasheet was later read against the top netlist (H1), and the drawn core was checked for two kit
rules that the DRC deck, as the sign-off runs it, passes over (I1, I2), and the cost of CI was
taken up again on a slower machine (J1). None of the fixes eases a requirement.
The last column names the check that covers the case; where that check is not built yet, the case
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Rfb and R2 both crossed give a loop gain of +(w0/s)^2, a right-half-plane pole at
       +0.52 w0, and the filter latches within about 7 us of the clocks starting.
     - Blocks
     - Rfb is the only crossed branch. RQ and R2 are straight.
     - Row function_typical, and the project row loop_sign on the zero-input offset after
       wake-up (filter bench).
   * - R2
     - A static clk leaves phi in an undefined phase, and the master with phi high has no DC
       point, so the margins and the noise were read from saturated amplifiers.
     - Blocks
     - Standby holds phi high and phib low with both clocks blocked and the master reset.
       The off-phase is measured with a 1 GH bench inductor across each integrating capacitor.
     - Stability and noise benches, which fail unless phi is within 50 mV of its rail and
       every opamp output is in its linear range. The stability bench's off case holds phi low
       at the core and bridges each integrating capacitor with 1 GH.
   * - R3
     - A master drive taken straight from vcm leaves the Csc switches 80 mV below threshold at
       ss, 1.08 V, -20 C, so Csc takes 87% of its charge and the master locks d 13% low.
     - Blocks
     - vmp and vmn come from a divider on vcm (0.25 V and 0.05 V), so no master switch terminal
       exceeds 0.25 V.
     - Row corner at the slow corner, and the project row csc_settling (filter bench at slow,
       each Csc top plate against its target 3 ns before its reference phase ends), which is not
       met yet and is listed.
   * - R4
     - With 1% steps the span above code 16 is exactly 15%, and 1% of wiring on the array
       brings it to 14.85%.
     - Blocks
     - The LSB is 1.15% of Csc at code 16, so the spans are -18.4% and +17.2%.
     - Rows trim_step and trim_range (csc bench).
   * - R5
     - With every switch open in standby, a 2 mV offset ramps integrator 1 to its rail within
       0.1 ms, and each wake-up starts from a clipped state.
     - Margin
     - Standby holds phi high, so the biquad keeps its DC feedback.
     - Project row wake_from_standby (wake-up from standby's steady state, typical).
   * - R6
     - Finite GBW and Rb loading raise Q to 0.745 to 0.754 against the 0.750 limit, and trim
       cannot move Q.
     - Blocks
     - RQ is predistorted (12 of 18 units) and Q has a budget of 0.7071 +-2%.
     - Row function_corners.
   * - R7
     - The clock gates, a start-up that fights its clamp and a clocked controller add 1.3 to
       2.1 uA to 1 uA of leakage in power-down.
     - Blocks
     - Each clock pin meets a NOR2 with pd first, pd disables the bias start-up, and the
       controller's clock will be blocked by pd at its input.
     - Row idd_powerdown with both clocks running at 0.5 ns edges. The controller is digital in
       d_cosim, so its leakage is not simulated; its clock is the top's gated reference, which pd
       blocks.
   * - R8
     - The first error budget summed to 6.5%, a plain binary search errs by up to a whole step,
       and a model that steps a phase at once misses the opamps' settling.
     - Margin
     - The search compares its final code with the neighbour, the model substeps each phase,
       and the budget is 0.6% + 1.5% + 1.0% + 3%.
     - Rows model_corner, corner and corner_mismatch, and the tcltest cases of the search on a
       synthetic filter. The filter bench runs the search on the model before each wake run.
   * - R9
     - Integrating the held-phase noise over the mapped band reads Rb low by the square root of
       d (57 uV against 81 uV at d = 0.5).
     - Margin
     - Each source class is mapped on its own, Rb and the amplifiers with a further 1/d.
     - Row noise, and the tcltest cases noise-1 and noise-2.
   * - C1
     - A trim search on the slow-corner model (1.08 V, -20 C) picks a code that hides the drift
       from 1.2 V, 27 C, so a part that reads 232 kHz in production passes.
     - Blocks
     - The trim search uses block parameters simulated at 1.2 V and 27 C for each process
       corner, and the sign-off corner's own parameters serve model_corner and THD.
     - Filter bench (trim search in ``benches/trimcode.tcl``), rows corner and model_corner.
   * - C2
     - Without pd in the opamp the second-stage gates float in power-down, and a pMOS device
       that drifts on sends about 16 uA from vdd through the branches to the input pins.
     - Blocks
     - ellwake_opamp has a pd pin that ties each second-stage gate to its off rail. The
       powerdown bench enters power-down from run.
     - Row idd_powerdown, with the bench entering power-down from run at 3 us. The bench also
       prints the input-pin and vcm-pin currents.
   * - C3
     - Margins measured with the opamp inputs at 0.4 V (off-phase inductors, master in reset)
       see a starved input pair at slow and read high.
     - Margin
     - A DC source in series with each bench inductor holds the inputs at their run level
       (0.2 V biquad, 0.15 V master), and the master is measured with its reset open as well.
     - Stability bench, released and off cases, with 1 GH bridges whose operating point is
       reached by Newton from the nodesets of a ramp with 100 Ohm bridges.
   * - C4
     - The filter bench sees d of 0.40 to 0.61 only, so a duty-cycle generator that saturates at
       d = 0.65 at slow passes every row while code 31 cannot be reached.
     - Blocks
     - The whole circuit runs at codes 16, 0 and 31 at slow and fast, and the locked duty cycle,
       averaged per reference period, must move by at least 15% each way.
     - Project rows trim_reach_low and trim_reach_high (trim_ends bench).
   * - C5
     - A supply ramp with pd low and en high can leave the controller's flops with run high and a
       random trim code.
     - Blocks
     - Every flop of ellwake_ctrl resets asynchronously while run (en and not pd) is low. There
       is no power-on reset, so the pins carry the rule that pd is high until the supply is valid.
       The top has no trim register, and the trim pins drive the Csc switches directly.
     - Row logic_reset (reset test from an unknown state on the RTL and on the synthesised
       netlist), and the planted fault ready_one_short on row logic_bench.
   * - F1
     - One filter run cost about 20 min of CPU and CI took 93 min. Five of fourteen whole-circuit
       runs stopped with 'timestep too small' where the duty-cycle ramp reaches the detector's
       threshold. Trim cells and idle Csc plates had no DC path.
     - Blocks
     - Every node has a DC path (trim complements short deselected cells, phi1r is held high while
       run is low). The ramp charges on through the threshold without a steering pair; latched and
       Schmitt versions stopped more and were dropped. Whole-circuit transients run trap with
       steps of at most 0.35 ns, damped by xmu=0.45 against the ringing of the kit devices' inner
       nodes, a charge tolerance of 0.1 pC and the step 6.5 us after enable (8 us in the standby
       variant), and a run that ngspice stops is made once more with gear (J1); the reduced
       extraction joins fingers and parallel capacitors and drops devices shorted on one net;
       the non-overlap feeds back from the drivers without delay cells. The standby variant starts from standby's operating point
       (design notes).
     - Whole-circuit rows at every corner and sample; the CPU target and any run that still stops
       stand in ``signoff/pending``.
   * - F2
     - Flicker noise of opamp 1's pair and sinks gave 287 uV of amplifier noise, 309 uV in all.
     - Blocks
     - Pair 192u/1u, sinks stacks of four 48u/1u, 1.5 um top sources, Cc 3 pF, Rz 3.3 kOhm.
     - Row noise, 156.6 uV at typical (noise bench).
   * - F3
     - The off-phase margins were not measured.
     - Margin
     - Off case with 1 GH bridges, Newton from ramped nodesets.
     - pm rows at three corners, off case 64.9 deg or more.
   * - F4
     - vmp and vmn ripple about 5 mV with phi, and vcm sits 6.7 mV low on its 33 uA load.
     - Margin
     - A slow 11-unit divider of 20.6 kOhm units with 8 pF across vmp and vmn holds each sample's
       charge: the drive's share of the lock error fell from -1.04% to -0.12% at typical, and the
       vcm pin's load from 33.6 to 11.1 uA (design notes, Master drive ripple).
     - Filter bench figures vcm_ua and output_cm_mv at every corner; README pin table.
   * - F5
     - Kit cells were defined twice in every whole-circuit deck.
     - Noise in logs
     - The benches copy only kit cells that the netlist lacks. The warnings left come from the
       sign-off netlist, which repeats a kit cell for each listed block that uses it.
     - Whole-circuit logs.
   * - F6
     - ``make`` started nine transients.
     - Usability
     - The main job runs with ``--samples 0``.
     - ``make`` as the README gives it.
   * - F7
     - The step fit on 10 ns bins kept the switching staircase, 13.1 mV rms residual.
     - Margin
     - Fit on whole-period means.
     - tcltest stepfit-8 and stepfit-9; corner, corner_mismatch and function rows.
   * - F8
     - The output common mode sat 13 mV low.
     - Margin
     - CMFB diode resized to the opamp's new top sources; 0.4 mV CMFB offset in standby.
     - Filter bench figure output_cm_mv.
   * - F9
     - The detector, its sharpening inverter and the steering pair formed a negative-feedback loop
       that parked the ramp 50 mV past the threshold.
     - Hazard
     - The steering pair is gone, so the ramp runs on at least 270 mV past the switching point and
       the detector output reaches its rail in every period at three corners and five crossings. A
       kit flop, a flop with a sharpened input and a Schmitt trigger were built and stopped the
       simulator far more often, so the decision is not latched.
     - Generator deck in the design notes (Simulator stops at the duty-cycle decision); the latch
       stays listed in ``signoff/pending`` (detector_decision).
   * - G1
     - The first drawn core was not symmetric. Its p and n twins differed by 13% on vg2, 16% on x1
       and 45% on xm, and switch nodes coupled into other stages' virtual grounds with no twin
       (x1n 13.1 fF into vgmp), so the output sat 18.5 to 26.0 mV off with a 1 mV input.
     - Blocks
     - A core drawn as one half and its mirror image, with a fixed track plan and each switch
       node between nets of its own stage, with Rfb's far end and the Csc sample drive crossed in
       the top netlist, gives equal p and n totals and 0.86 to 0.90 mV of offset. Its
       whole-circuit runs stopped in ngspice at 1 ns steps and take steps of at most 0.35 ns (J1).
     - Project row loop_sign at three corners (filter bench), and the p and n totals in the design
       notes (Core redrawn as mirror halves).
   * - G2
     - The Csc settling figure read the top plate single-ended at one instant in the whole filter,
       where the drive's ripple, the master switches' charge and 1 ns steps all entered it.
     - Margin
     - A bench of its own measures each packet differentially per phase and plate at 0.1 ns steps,
       with the clock offset stated. The whole-circuit reading stays a printed figure.
     - Project row csc_settling at three corners (packet bench), missed at slow and typical and
       listed with its attempts in ``signoff/pending``.
   * - G3
     - The whole-period step fit refused clean records at some step times, and its bin means could
       put part of a segment into the bin before.
     - Fault
     - The fit's span is pulled in by a thousandth of a period, and a bin index that rounds below
       its bin's end moves on.
     - tcltest stepfit-10 at ten step times.
   * - G4
     - A design note said that 400 fF per Csc plate was listed as open, which the pending list did
       not hold.
     - Record
     - The note is corrected from the redrawn core's extraction.
     - Design notes (Csc plate couplings).
   * - G5
     - A literal mirror lays each crossing pair on its own image and shorts out2p to out2n and vmp
       to vmn.
     - Blocks
     - Both crossings are made in the top netlist through the core ports fbp, fbn, samplep and
       samplen of the mirrored core.
     - The mirrored core's LVS (SIGNOFF PASS of the core configuration, 2026-12-24), and the p
       and n totals in the design notes.
   * - G6
     - The Csc repair first aimed at the sample switch, though the worst reading came in the dump
       phase, and a wider sample switch adds channel charge to the plate.
     - Margin
     - The figure was rebuilt first, per phase and plate, before any switch was changed.
     - Project row csc_settling at three corners.
   * - G7
     - Scheduling alone could not bring CI near 35 minutes at about 280 CPU-min.
     - Margin
     - The power-down bench ran damped trap instead of gear, about 17 CPU-min less, until it
       stopped on the core with joined fingers (J1). Running the trim ends inside the filter runs,
       a shorter fit window and KLU each failed a check and were dropped. The steps of at most
       0.5 ns that the mirrored core needed took a filter run from 854 to 1,004 s of CPU to 998 to
       1,104 s, so its cost stays listed (filter_cpu).
     - The CPU time and wall time of the clean-clone CI run, in the design notes (CPU time).
   * - G8
     - The rewritten layout script no longer took the planted layout fault's patch.
     - Blocks
     - The fault was cut again for the mirrored core's script as one missing via in the drawn
       half, so both input strings open.
     - The core configuration's fault check (LVS fails with the patch).
   * - H1
     - The datasheet listed ready, which ellwakefilter lacks, as a pin and called every figure
       ngspice's, THD included.
     - Usability
     - ready became a note on ellwake_ctrl, and each row kind names its source.
     - No check, datasheet text only.
   * - I1
     - In each integrating capacitor array, every cell's 13 um Metal5 bottom plate faced the
       plate of the cell above at 0.3 um over 13 um, under the 0.6 um of rule M5.f, at 70 places
       in the core.
     - Blocks
     - The rows sit 0.6 um apart in Metal5, which adds 2.1 um to each array's height and
       102 um2 to the core.
     - ``layout/rules.py`` in ``make test`` (layout-1), which fails the planted patch
       ``capacitor_rows_close`` (layout-2); the core configuration's DRC and LVS.
   * - I2
     - The top via of the dummy strip above each Csc array had no Metal5 under it (rule TV1.c),
       so that strip's top plate floated.
     - Blocks
     - The Metal5 pad of each strip's top via runs from the strip out past the via.
     - ``layout/rules.py`` in ``make test`` (layout-1), which fails the planted patch
       ``dummy_via_off_metal5`` (layout-3).
   * - J1
     - On a machine about 2.2 times slower, the clean-clone CI run took 132 min, past the 120 min
       at which CI does not land: the fourteen whole-circuit runs of about 3,100 s of CPU each ran
       in two waves on eight cores, the two trim_ends runs started after the first wave, and three
       runs passed their 60-minute limit.
     - Margin
     - ellwake_ctrl runs in Icarus on the recorded refg and run instead of through ngspice's
       event-driven bridges; the core's reduced extraction joins parallel fingers and drops nets
       that hold only capacitors to vss; the supply ramp is 1 us; every run of a configuration
       starts at once, the wake and standby runs at nice 10, with every time-out doubled. The
       wake and standby runs take the 0.35 ns steps of the trim ends, because without the bridges
       a sample stopped at 0.5 ns, and a run that still stops is made once more with gear. The
       power-down bench, which stopped at slow on the joined fingers, runs gear with reltol=1e-4.
     - tcltest ctrl-edges-1, ctrl-replay-1 to 3, reduce-4 and reduce-5; the wall and CPU time of
       the clean-clone CI run, in the design notes (CPU time).
