ellwakefilter datasheet
=======================

ellwakefilter is the baseband channel filter of a duty-cycled wake-up receiver on IHP SG13G2. It is
a fully differential second-order Butterworth low-pass with a 250 kHz corner, built as a
switched-R-MOSFET-C biquad whose branches are tuned by the duty cycle of a 32 MHz switch clock. A
master loop locks that duty cycle against a switched capacitor clocked at 4 MHz, and a 5-bit trim
of that capacitor takes out the spread that remains. It runs from 1.08 V to 1.32 V over -20 C to 85 C, and
it powers down to under 1 uA.

Every figure whose source is transistors or the .noise estimate comes from simulation in ngspice 45
with the kit's models. Rows whose source is the model come from the real-number model in Icarus,
the logic rows from Icarus on the controller's RTL and kit-cell netlist, the ready rows from Icarus
on the controller's RTL driven by the transistors' record, and the flow rows from the OpenROAD flow. None is a measurement of silicon.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - inp, inn
     - input
     - differential input, common mode 0.4 V
   * - outp, outn
     - output
     - differential output, common mode 0.4 V, 2 pF load each
   * - vcm
     - input
     - 0.4 V common-mode reference. It feeds the master drive divider and three CMFB reference
       dividers, and draws 10 to 12.5 uA in run and under 0.1 uA in power-down.
   * - clk
     - input
     - 32 MHz switch clock, 50% duty
   * - clk_ref
     - input
     - 4 MHz reference clock
   * - pd
     - input
     - power-down, active high, overrides en
   * - en
     - input
     - enable, active high, asynchronous
   * - trim0 to trim4
     - input
     - Csc trim code, binary, from the production trim (code 15 at every process corner)

The top netlist has no ready output. The controller ellwake_ctrl is a separate block that is not
instanced in ellwakefilter, and its ready figures come from its RTL, run in Icarus on the top's
internal nets refg and run as each whole-circuit run recorded them.

.. list-table::
   :header-rows: 1
   :widths: 14 6 6 74

   * - Mode
     - pd
     - en
     - State
   * - Power-down
     - 1
     - x
     - bias, start-up and every switch of the biquad off, both clocks blocked at their first gate
   * - Standby
     - 0
     - 0
     - bias, opamps and CMFB on, phi held high and phib low, master reset, outputs at vcm
   * - Run
     - 0
     - 1
     - clocks running, master released, duty cycle locked

Where you use ellwake_ctrl, you must hold pd high until the supply is valid. Its flops have no
power-on reset and are cleared only while pd is high or en is low, so a supply ramp with pd low and
en high can leave ready high before the corner has settled. The trim pins drive the Csc
switches directly, so no stored trim code can be stale.

Trim
----

The trim code is found once in production, on the model at 1.2 V and 27 C. The search applies
clk_ref and a tone at 250 kHz, takes the filter's gain there against its gain at 25 kHz, and
searches the five bits from the MSB to the -3 dB point. It then keeps whichever of the final code
and the one above it lies nearer -3 dB, and it stops with an error when it ends on code 0 or 31
more than half a step from -3 dB. The part then runs with that code over supply and temperature.
Each code step moves Csc, and with it the corner, by 1.1% to 1.3%, and Csc spans 18.4% below and
17.1% above code 16 on the drawn core at typical.

.. image:: trim.png
   :alt: Corner against trim code on the model at typical, with the transistors at code 15

The model's corner against the code above comes from its fitted step at each code with the block
parameters of the typical corner (``make plots``, same CI run).

Corner spread
-------------

Corner frequency from a fitted step response, whole circuit with the drawn core extracted.
Before trim every part runs at code 16. After trim each process corner runs at the code that the
search found for it on the model, and each mismatch sample at the code of the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner frequency (kHz)
     - Before trim, code 16
     - After trim
     - Code after trim
   * - Typical (tt, 1.2 V, 27 C)
     - 252.4
     - 248.4
     - 15
   * - Slow (ss, 1.08 V, -20 C)
     - 253.5
     - 247.1
     - 15
   * - Fast (ff, 1.32 V, 85 C)
     - 251.1
     - 248.1
     - 15
   * - Mismatch samples 1 to 8, typical
     - 251.5 to 254.2
     - 244.9 to 251.2
     - 15
   * - Spread of all eleven runs
     - 251.1 to 254.2 (+0.4% to +1.7%)
     - 244.9 to 251.2 (-2.0% to +0.5%)
     -
   * - Limit
     - 
     - 235 to 265
     -

The figures before trim come from the clean-clone CI run of commit 6b1c47f (2026-12-24), and those
after trim from the clean-clone CI run of commit 6a8d379 (2026-12-27). The later commit draws the
core's capacitor rows 0.6 um apart, joins parallel fingers and capacitors in the core's reduced
extraction, runs the controller in Icarus on the whole circuit's record, takes steps of at most
0.35 ns and applies the input step 6.5 us after enable instead of 8 us. The
master loop takes out the resistors' process spread and Csc tracks the integrating capacitors, so
the search finds the same code at every process corner. At code 15 the model's gain at 250 kHz is
-3.02 to -3.06 dB, so its -3 dB point lies just below 250 kHz, and the transistors' fitted corners
lie within 1.2% of 250 kHz at the three corners and within 2.1% in the mismatch samples.

Characteristics
---------------

Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -20 C; fast is ff, 1.32 V, 85 C. Every figure in
the tables below comes from the clean-clone CI run of commit 6a8d379 (``.ci/run``, 2026-12-27).
Each whole-circuit run simulates the drawn core's extraction with the other blocks as schematics
with junction areas and wire-load estimates, which the sign-off reports as "schematic". The table
holds every row of the specification and of the project, with the least margin over the corners
and samples in the row's unit. A stretch row gates nothing.

The THD rows are the model's, which has no rppd voltage coefficient or switch nonlinearity, so they
give the opamps' distortion alone and not the circuit's.

.. include:: rows.rst

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Further figure, filter bench
     - Typical
     - Slow
     - Fast
     - Bench
   * - Output common mode (mV)
     - 397.0
     - 400.7
     - 393.7
     - filter
   * - Locked duty cycle
     - 0.552
     - 0.649
     - 0.453
     - filter
   * - vcm pin load in run (uA)
     - 11.1
     - 10.2
     - 12.3
     - filter
   * - Input pin current in power-down, inp and inn together (uA)
     - 0.43
     - 0.61
     - 0.55
     - powerdown

.. image:: step.png
   :alt: Differential step response after trim at the three corners

.. image:: response.png
   :alt: Frequency response of the model and of the transistors' fitted step at typical

.. image:: wakeup.png
   :alt: Duty cycle, output common mode and the controller's ready after enable at the fast corner

``make plots`` draws these from the same CI run's filter records. The step response is shown as
means over each 32 MHz period. The frequency response gives the model's gain at single tones
beside the second-order response of the transistors' fitted step, both at code 15. The wake-up
plot is taken at fast, whose wake-up reads 3.75 us, against 2.25 us at typical and 4.0 us at slow. The output
common mode leaves vcm for about 0.3 us when the clocks start.

Area
----

The drawn core (the biquad's switched branches and capacitors, with the master's resistor and Csc
arrays) measures 43,495 um2, against a budget of 48,000 um2. It passes the kit's DRC and matches
its schematic in LVS (core configuration, CI run of a697f4b). It also passes ``layout/rules.py``,
which checks two kit rules that the DRC deck, as the sign-off runs it, passes over: the 0.6 um
space beside a line over 10 um wide (M1.f to M5.f), and each via wholly inside its metals (V1.c to
V4.c, TV1.c and TV1.d) (``make test``, same run). The opamps, CMFB amplifiers, bias, master integrator, duty-cycle generator,
reference phases and controller are not drawn. Their devices cover 38,168 um2 (32,290 um2 of
cap_cmim, 3,364 um2 of gate and 2,514 um2 of rppd, summed from the netlists by
``tclsh layout/device_area.tcl``), without the 41 kit logic cells and the controller. The whole
filter therefore needs more than 81,663 um2 (0.082 mm2), and its drawn area is not known.

.. image:: core.png
   :alt: Drawn core
