Design notes
============

Each note records a design failure met on the way, its cause and its fix.

Csc bench lost its operating point
----------------------------------
The first csc bench took its baseline with both phase switches of the array open. The Csc top
plate then floated, and the operating point failed in gmin stepping. The baseline is now taken on
the sample phase, with the top plate tied to vmn.

Csc branch current read 2% low
------------------------------
A transient with a 0.5 ns maximum step averaged the Csc branch current 2% below its AC value,
because it under-resolved the 1.6 ns settling of the sample and dump switches. With a 0.1 ns step
the two agree within 0.4%, and the top plate settles fully in each phase.

Finite GBW lowers the corner
----------------------------
With ideal opamps the biquad fits f0 = 252.5 kHz and Q = 0.666 at d = 0.5, as RQ = 12 units
predicts. With a one-pole 15 MHz, 60 dB opamp model Q rises to 0.702, but f0 falls to 232.5 kHz,
because integrator 1's 42 uS of branches and Rb load sit against an omega_t C of 377 uS.

Whole-circuit operating point failed
------------------------------------
Newton, gmin stepping and source stepping all failed on the whole filter, even in power-down,
and the default transient operating point stopped on 'timestep too small'. Each whole-circuit
transient bench therefore reaches its operating point by a supply ramp (``optran 0 0 0 1n 10u 5u``,
about 47 s of CPU at typical). A second analysis after ``optran 1 ...`` silently started from all
nodes at zero, so the benches use ``optran 0 ...``. That form also skipped Newton in every AC
analysis of the stability bench, so each of its 13 analyses repeated its own ramp. The stability
bench now ramps once per case and starts each measurement by Newton from that ramp's nodesets, and
it fails if any analysis falls back to a transient operating point.

Master integrator latched in reset
----------------------------------
With the reset switch closed the master opamp is a follower. A supply-ramp operating point left
vintp and vgmp at 1.18 V: the pMOS input pair was cut off, the folding sinks pulled both first-stage
outputs low and the second stage drove the outputs to vdd. A guard pair, gated from vbp, now takes
the tail current when both inputs rise near vbp and feeds the folding nodes, so the opamp recovers.

Output common mode sat 30 mV low
--------------------------------
The CMFB amplifier's output diode set the opamp's top sources, and any mismatch between the current
the first stage needs and the diode's nominal current appeared as an offset at the CMFB input. The
opamp's folding sinks run at about 0.2 V and carry 10% less than the bias mirror predicts. The CMFB
sinks, tail and diode are now a quarter of the opamp's, and the CMFB sinks are 2.9 um rather than
3 um wide. The output common mode is 397 mV in the opamp bench at typical.

Loop gain read as positive feedback
-----------------------------------
At an integrator's input the measured loop gain sat at -180 deg below 10 kHz, so the first phase
margin procedure rejected every loop as positive feedback although the filter is stable. With one
opamp's input broken, the other integrator closes a second loop back through RQ and that opamp's
passive output, so the broken circuit has a right-half-plane pole of its own. The margin is now read
at the last unity crossing, and a phase above 0 deg there still fails (tcltest loopgain-3 and
loopgain-8).

CMFB loop margin at its limit
-----------------------------
The first CMFB pair (32 um wide) put the common-mode crossover at 5.2 MHz with 55.4 deg at typical
for integrator 2. A 12 um pair lowers the crossover to 4.3 MHz and gives 67 to 71 deg
(stability bench, typical).

Filter bench timed out
----------------------
The first filter bench (reltol 1e-4, 0.5 ns steps, 22.5 us) ran past the 30 minute time-out. The
transient costs about 60 s of CPU per microsecond with the clocks running, because the clock path
makes about 115 time points per 32 MHz period. The bench then ran at reltol 1e-3 with 2 ns steps (1
ns since, see Duty cycle wanders at fast), and takes 18.5 us: 12 us to wake up and 6 us to fit the
step. KLU saved about 15% but left a singular matrix at an rppd internal node in one mismatch
sample, so the bench keeps the default solver. One filter run at typical took 1219 s of CPU for its
18.5 us (ngspice 45, one thread, 2026-12-22, with KLU and 10 ns ramp steps), so the eleven filter
runs of a sign-off dominate CI, which takes over the 30 minutes it aims at.

Mismatch samples lost their operating point
-------------------------------------------
Four of eight mismatch samples stopped in the supply-ramp operating point with 'timestep too small'
when the ramp allowed 10 ns steps. With 1 ns steps sample 2 passes, so the filter bench ramps with
1 ns steps.

Corner 4% low at code 16
------------------------
The first whole-circuit run fitted 240.2 kHz and Q 0.725 at typical with code 16, because the
opamps' finite GBW lowers the corner as the design note above predicts. Four trim-sized cells in the
fixed part of each Csc array raise Csc by 4.7%, so code 16 sits near 250 kHz and the trim range
stays symmetric enough for both spans.

Simulator stops at the duty-cycle decision
------------------------------------------
Some whole-circuit transients stop with 'timestep too small'. The node that ngspice names (vcm in
the filter bench, xbias.pd_n or vbn in the generator's bench) is only the first free node of the
deck: with ``set ngdebug`` ngspice reports it as NaN, so the whole rejected Newton iterate is NaN,
and each retry at a smaller step starts from it until the step falls below 1e-20 s. The stops fall
where the ramp crosses the detector's threshold or where a latch decides.

Two latched generators were built to make the decision regenerative, each with a latch set by a
short pulse from the clock edge and reset by the detector, and Ct held empty through the off-phase
so the steering pair could go. The first drove the reset of Ct from the latch, so emptying Ct ended
the detector's reset pulse before the latch had flipped. At typical the latch then stayed near
0.58 V for 10 ns with the ramp half discharged, and alternate periods ran 18 ns and 3.6 ns high
(generator bench, 2 ns steps). The second drove the reset from phib, which removed that race.
On the generator's bench, run at three corners and four clock offsets with 1 ns steps, the first
latched version stopped in 4 of 12 runs and the second in 3 of 12. Options changed the count but
never removed the stops: on the first latched version gmin of 1e-15 gave 5 of 12, nodedamping 5,
KLU 4, cshunt of 1e-15 4, trtol=1 7 (more points, more stops), and every rppd replaced by an ideal
resistor 9 (a diagnosis only); with the detector feeding an inverter instead of a NOR2, reltol of
3e-4 and 1e-4 and method=trap each still stopped. A small deck of a current-source ramp into a kit
inverter and NOR2 ran 640 crossings without a stop. In the whole filter the first latched version
stopped at all three corners (2.85, 6.63 and 10.66 us) and the second at typical and slow (3.72 and
7.85 us). The first generator also stopped, at slow (4.07 us) and fast (6.18 us), while typical
finished, so the first generator stays and the detector's decision is listed as open.

A third attempt on 2026-12-23 compared four generators on the same generator-alone deck as the
table in Duty cycle wanders at fast, vctrl held, 5 us, at three corners with trap and gear and
1.9, 2 and 2.1 ns steps, 18 runs each:

===============================================================  ===========
Generator                                                        Runs that stopped
===============================================================  ===========
first generator, steering pair parks the ramp                    4 of 18
kit flop (dfrbp) set by clk, reset by the detector, Ct held
empty by phib through the off phase                              14 of 18
the same with three inverters from the ramp to the flop          18 of 18
ramp charging on through the threshold until the reset pulse     1 of 18
===============================================================  ===========

A Schmitt trigger in place of the detector inverter (rising threshold 0.62 to 0.65 V, hysteresis
150 to 230 mV over the corners) stopped with trap and gear at 2 ns and with rshunt=1e12, and ran
only with 0.2 ns steps. Every stop came where a latch flips between two time points of a step that
the ramp's smooth approach had let grow to the maximum. The regenerative versions are therefore
dropped again, and the generator now lets the ramp charge on through the detector's threshold until
the next reset pulse, without the steering pair. The detector then never rests near its threshold.
With vctrl held at 0.4 V on both sides (gear, 0.5 ns steps, 3 to 5 us), the kit inverter's
switching point from a DC sweep, the ramp's lowest peak before reset, the detector output's highest
low level and its longest time between 25% and 75% of vdd in one period are:

====================  =========  =========  ===========  ==========  =====
Corner or crossing    Switching  Ramp peak  Detector     Mid-rail    d
                      point (V)  (V)        low (V)      (ns)
====================  =========  =========  ===========  ==========  =====
typical               0.606      1.076      -0.009       1.20        0.435
slow                  0.542      0.813      -0.018       1.66        0.701
fast                  0.662      1.176      -0.007       0.52        0.281
slow_hot              0.544      1.036      -0.013       0.83        0.389
fast_cold_low         0.551      0.967      -0.011       1.20        0.492
fast_hot_low          0.549      1.018      -0.008       0.79        0.333
slow_fast_passives    0.542      1.029      -0.017       1.53        0.467
fast_slow_passives    0.662      1.088      0.000        1.18        0.438
====================  =========  =========  ===========  ==========  =====

The mid-rail time holds both of the detector's edges in the period, the crossing and the reset.
The ramp ends at least 270 mV past the switching point, and the detector output reaches its rail in
every period, where the first generator parked the ramp about 50 mV past it with the detector
output at 0.10 V. Without steering, the pair's drain follows the ramp up to about 1 V, so a few fC
on the pair's source node reach Ct at each reset. That charge is the same in each period at a given
d, and the master loop takes it up with the rest of d against vctrl. The decision is still not
latched, so a disturbance larger than the ramp's lead can still flip the detector back; the row
stays listed as detector_decision.

The cause inside the device models is not found. Each whole-circuit transient bench runs trap with 1
ns steps once, now damped with xmu=0.45 (Trap ringing and damped integration). Earlier benches
retried a stopped run from the start with other settings (trap then gear at 2 ns in the CI run of
2026-12-23, gear then trap at 2 ns in the first circuit). The sign-off voids a run whose output
carries an ngspice error, so the retries only added CPU: in the mismatch run of 2026-12-23 samples 1
and 3 stopped with trap at 1 ns (0.996 and 4.41 us), and gear at 1 ns (sample 1, 252.9 kHz) and trap
at 0.9 ns after gear stopped again (sample 3, 250.9 kHz) finished them, but the sign-off judged both
runs void. Those two samples stood in ``signoff/pending`` until the runs were damped (Trap ringing
and damped integration).

Corner spread over mismatch samples
-----------------------------------
At code 16, without trim, the eight mismatch samples at typical read 243.9 to 249.5 kHz on the
drawn core with the present drive (``signoff sim``, 2026-12-23, every sample finished), a standard
deviation of 1.7 kHz, 0.69% of their mean. Kurahashi et al. measured a standard deviation within 5%
over five chips (Section VI). The samples here hold the typical process and vary only device
mismatch, while the chips also carry process spread between them, so the two figures are not alike
in kind.

Standby variant from its operating point
----------------------------------------
The wake_standby bench ran pd low for 100 us before en rose, 108.5 us of transient in all. Its
bench clocks toggle throughout, so the standby part cost about as many time points as the running
part, and in the CI run of 2026-12-23 it had not finished after 80 min. The bench now takes its
operating point by the supply ramp with pd low and en low, which is the state that standby settles
to, and en rises 0.5 us into a 12.5 us run. No time constant of the standby circuit is near
100 us: the master is held in reset, the vctrl smoothing pole is at 0.72 us, the biquad is an active
RC filter near 250 kHz/d, and the bias and CMFB loops settle within a few microseconds. That list is
from the design, not from a 100 us run of the present circuit.

Trim ends at slow not settled
-----------------------------
The trim_ends run at slow (trap, 1 ns steps, 2026-12-23, and the CI run of commit 80c03c5) finished
but failed its own check at code 31. After the code steps from 0 to 31, the duty cycle per reference
period rises from 0.515 to 0.784 within about 3 us, holds there for three periods and then falls, so
the last 2 us of the 6 us segment spread 4.0% against the bench's 3%. Each code is now held 8 us,
and the run settles at 0.733: the rows read 18.94% and 15.19% at slow and 18.37% and 16.22% at fast
(``signoff sim``, 2026-12-23). At fast the 6 us segment had read 17.46% above code 16, so it had not
quite settled there either. Why d holds at 0.784 for three periods is not found.

On the drawn core, with the new drive and damped trap, the rows read 16.55% and 14.64% at slow and
16.02% and 15.18% at fast (``signoff sim``, 2026-12-23), so trim_reach_high is missed at slow. The
drawn core's Csc span above code 16 is 15.5% at slow against the schematic's 16.3%, because the
extraction adds wiring to Csc that does not scale with the code, and the lock keeps about 0.9
points less than that span at slow on both netlists. A trim cell about 5% larger would bring each
step from 1.0% to about 1.05% of Csc at code 16 and the reach above 15.3%; it is not built yet, and
the row stands in ``signoff/pending``.

Duty-cycle windows stalled on a rounded boundary
------------------------------------------------
At the slow corner the trim_ends bench ran past its time-out in Tcl after ngspice had finished. A
sample that fell on a window boundary, where (t - start)/period rounded just below an integer,
gave a zero-length piece and the loop never advanced. The window index now steps on past such a
boundary (tcltest duty-boundary). The same variant also iterated over its code names one word at a
time, which is fixed.

Off-phase margins measured
--------------------------
In the off-phase each integrator has no DC feedback, so the stability bench bridges every
integrating capacitor with a 1 GH inductor in series with a source that holds the input where the
on-phase leaves it. A supply ramp cannot build up a 1 GH bridge's DC current, and Newton started
from the on case's nodesets failed, then gmin stepping, and the fallback transient stopped on outp.
Each case now ramps once with 100 Ohm bridges, and its measurement starts Newton from those
nodesets with the 1 GH bridges in place, where an inductor is a short. The bench went from about
850 s to about 105 s of CPU per corner.

Flicker noise of the opamps set the noise figure
------------------------------------------------
The first opamp had a 24u/0.5u input pair (12 um2) and 12u/1u folding sinks whose gm was 1.22
times the pair's. Flicker noise was 67% of the held-phase output variance, and the noise bench read
309 uV with the amplifiers at 287 uV. The pair is now 192u/1u (gm/Id 23 instead of 15.6). Each sink
is a stack of four 48u/1u devices with 0.9 times the pair's gm, the top sources are 1.5 um long, and
Cc rose to 3 pF to hold the GBW. The noise bench reads 156.6 uV at typical (branches 82.3 uV,
Rb 80.6 uV, amplifiers 106.1 uV).

Master offset over its budget
-----------------------------
Thirty fixed-seed mismatch samples of the opamp bench gave the first cell an input offset sigma of
2.6 mV, or 7.9 mV at 3 sigma against the 2 mV budget, mostly from the 12 um2 sinks. The larger pair
and sinks bring it to 0.44 mV sigma (opamp bench, typical, 30 samples).

Long folding sinks lost their mirror ratio
------------------------------------------
A single 48u/4u sink on vbn carried 43 uA instead of 30 uA at typical and latched the opamp bench
with its outputs at vdd, because a 4 um device's threshold differs from the 1 um unit's. Each sink
is now four 1 um devices in series, which carries 1.07 to 1.19 times a 12u/1u device over the
corners, and the CMFB's quarter-width stacks track it.

Follower margin fell with the new compensation
----------------------------------------------
With Cc at 3 pF and Rz left at 2.2 kOhm the master's margin in reset fell from 90.7 to 71.1 deg at
typical. Rz of 3.3 kOhm puts the zero near 35 MHz, and the master reads 85.3 to 92.2 deg over the
three corners.

Output common mode sat off vcm
------------------------------
With the sinks and tails quarter-scaled, the CMFB still gave the top sources 5% less current than
the first stage needed, because the tops run at 0.44 V under their cascodes and the CMFB diode at
0.56 V. The diode is now 1.9 um wide. The opamp bench reads 400.4, 404.0 and 397.4 mV at typical,
slow and fast, and the standby outputs sit 0.4 mV above the vcm pin at typical. The rest of the gap
to 0.4 V is the bench's 200 Ohm source.

Nodes with no DC path
---------------------
A deselected trim cell's bottom plate hung on an off switch, and both Csc top plates floated while
phi1r and phi2r were both low in standby and power-down. A power-down operating point at fast went
NaN on such a node. A deselected cell is now shorted plate to plate by a switch on the trim
complement, so it adds only its switch junctions to Csc (the trim step moved from 1.10% to 1.08%
at typical), and the reference phases hold phi1r high while run is low, so the Csc top plates sit
on the master drive. The complements come from five kit inverters in the top, and the core has five
more ports, trimn0 to trimn4.

Trim steps after extraction
---------------------------
Each bit's shared bottom-plate net first ran through array rows and a switch lane. Its tens of fF
to ground joined Csc whenever the bit was deselected and did not scale with the bit weight, so the
extracted steps ranged from -1.33% to 3.51%. Each trim cell now has its own switch pair beneath it,
and the extracted steps came to 0.63% to 0.91%.

Csc plate couplings
-------------------
Adjacent M3 tracks through every row of the first Csc array coupled cscp to cscn by 284 fF and each
Csc plate to the virtual grounds by 43 to 79 fF. vss shields between the Csc tracks and everything
else brought these to a few fF. On the first drawn core (``make build``, 2026-12-24) the wiring
added 80.6 fF to cscp and 65.8 fF to cscn, of which 44.9 and 31.0 fF went to vss, and the two plates
coupled by 8.3 fF. The mirrored core now in the circuit (Core redrawn as mirror halves) adds
69.7 fF to each plate, 43.0 fF of it to vss, with no coupling between the plates. None of this is
listed as open.

Floating dummies
----------------
One row's vss track started at its first fixed Csc cell, which left several ring dummies with both
plates on one floating net. LVS drops such dummies, but the csc bench's operating point needed gmin
stepping. Every vss track now starts at the ring.

Step fit kept the switching staircase
-------------------------------------
The filter bench fitted 10 ns bin means, which do not divide the 31.25 ns period and keep the
staircase of the integrators, so the fit's rms residual was 13.1 mV on a 200 mV step at typical. The
fit now runs on means over whole clock periods counted from the step (``::stepfit::fit_periods``,
tcltest stepfit-8 on a staircase record of known step).

Step fit refused clean records at some step times
-------------------------------------------------
On clean 250 kHz Butterworth step records sampled every 1.953125 ns, the whole-period fit raised
"record spans ... needs ..." at step times of 1.0, 1.1, 1.2, 1.37 and 3.1 us. It passed the first
period's centre back through t0 as t0 - (t0 - centre), which can round one unit in the last place
below the centre, and the last centre likewise above the record's end. The fit's span is now pulled
in by a thousandth of a period at each end.

With that mended, the same records showed a second fault. Where (t - start)/width rounded just
below a whole number, the bin means put the rest of a sample segment into the bin before, so two
bins carried about 6% of a segment's area on the wrong side. At step times of 2.3 and 8.5 us the fit
read 249.5 and 249.7 kHz with a residual of 5 to 7 mV rms. The bin index now moves on where the bin
before has already ended. All ten step times from 1.0 to 8.5 us now fit 249.99 kHz and Q 0.7071
with 3.5 uV rms (tcltest stepfit-10), and the filter run at typical on the present tree still reads
247.4 kHz and Q 0.720 (``signoff sim``, typical, 2026-12-23).

Crossings
---------
The blocks' shortest benches and the stability bench run at five crossings of the specification's
ranges that the sign-off corners leave out, by ``make crossings`` (``signoff run
crossings/crossings.toml -j 1``). CI does not run this configuration. Passives and hbt are typical
where the table gives none. The figures below come from its run of 2026-12-23 with the present
duty-cycle generator and the drawn core's reduced extraction (SIGNOFF PASS, spec group 2,093 s of
wall time), except the two duty-cycle rows, which come from ``signoff sim crossings/crossings.toml
dutygen`` after the dutygen bench moved from gear to damped trap (Trap ringing and damped
integration). The start-up, opamp and dutygen benches hold no core and ran on the schematics.

=======================  =======  ======  =====  ===============  ===============
Crossing                 Process  Supply  Temp   res, cap, hbt    Name
=======================  =======  ======  =====  ===============  ===============
slow, hot                ss       1.08 V  85 C   typical          slow_hot
fast, cold, low supply   ff       1.08 V  -20 C  typical          fast_cold_low
fast, hot, low supply    ff       1.08 V  85 C   typical          fast_hot_low
slow MOS, fast passives  ss       1.08 V  -20 C  bcs              slow_fast_passives
fast MOS, slow passives  ff       1.32 V  85 C   wcs              fast_slow_passives
=======================  =======  ======  =====  ===============  ===============

Each phase margin is the least of the bench's cases.

=============================  =========  =========  =========  =========  =========  ==============
Figure                         slow_hot   fast_cold  fast_hot   slow_fast  fast_slow  Limit
                                          _low       _low       _passives  _passives
=============================  =========  =========  =========  =========  =========  ==============
Start-up current (uA)          6.82       5.64       7.63       5.52       7.87       at least 2
Opamp DC gain (dB)             72.9       74.4       64.4       76.5       64.7       at least 60
Opamp GBW (MHz)                25.8       28.5       29.0       30.0       28.4       at least 15
Opamp output common mode (mV)  401.2      402.2      399.5      403.7      397.6      390 to 410
Opamp supply current (uA)      188.8      139.6      205.1      144.7      201.5      180 at typical
phi in standby (V)             1.080      1.080      1.080      1.080      1.320      vdd - 0.05
Lowest d with edges            0.210      0.188      0.182      0.202      0.216      at most 0.30
Highest d with edges           0.926      0.916      0.919      0.933      0.964      at least 0.75
Trim step, drawn core (%)      0.998 to   1.001 to   1.000 to   0.989 to   1.009 to   0.5 to 1.5
                               1.105      1.108      1.107      1.106      1.106
Trim span below, above (%)     16.49      16.54      16.52      16.39      16.62      at least 15
                               15.38      15.43      15.42      15.28      15.51
Margin, integrator 1 (deg)     82.9       81.1       85.8       74.4       91.7       at least 55
Margin, integrator 2 (deg)     72.0       73.9       74.5       67.5       80.2       at least 55
Margin, master (deg)           87.4       88.3       87.4       86.0       94.4       at least 55
Margin, CMFB 1 (deg)           71.8       70.9       71.9       68.4       74.9       at least 55
Margin, CMFB 2 (deg)           68.2       68.0       68.0       65.2       71.3       at least 55
Margin, CMFB master (deg)      72.1       72.7       72.4       69.9       75.8       at least 55
=============================  =========  =========  =========  =========  =========  ==============

Every row is met but the stretch row on opamp current. The dutygen bench now runs at every crossing,
and phib in standby stays within 5 uV of vss. A first reduction of the extraction, which moved the
Csc cells' couplings to vss, read the span above code 16 at 14.83% at slow_fast_passives (Extracted
core in the whole circuit). Two points stay worth noting.

- The opamp draws 189 to 205 uA at 85 C against its 180 uA budget, which the architecture gives at
  typical, so the row is printed only. Three opamps at 85 C take 26 to 75 uA more than the
  budget's sum.
- In the opamp bench some operating points came from ngspice's transient fallback, as the run's
  notes say. The figures there lie near those of the other crossings.

CPU time
--------
In the clean-clone CI run of commit 49a15f1 (``.ci/run``, empty HOME, 8 cores, 2026-12-23), the
whole of CI took 56 min of wall time and 302 min of CPU, and ended SIGNOFF OPEN. Its longest bench
was trim_ends at fast, 1741 s of CPU for 26.5 us of transient (each code held 8 us). The figures
below come from the run of commit 80c03c5 (48 min, 264 min of CPU), whose filter benches were the
same. One filter run took 1086 s at typical, 1165 s at slow and 1241 s at fast for 18.55 us (trap, 1
ns steps), against the 300 s target, and the six mismatch samples that finished 1046 to 1084 s each;
wake_standby took 752 s for 12.5 us. The typical run has 61,072 time points, 105 in each 32 MHz
period while the clocks run, at about 18 ms each. Counted in 1 ns bins of the fast run's period (100
points), about 39 fall in the 3 ns after the gated clock rises (the reset pulse's delay chain and
phi's rise), about 26 in the 3 ns after the bench clock rises (the clock entry and the chain's
return), about 5 at the 4 MHz reference edges averaged over periods, and one in most other
nanoseconds, set by the maximum step. The supply-ramp operating point costs about 47 s of each run.
The power-down bench took 521 s of CPU at fast in an earlier run (entering power-down at 1.5 us, 1
ns steps), and the stability bench about 105 s a corner. Runs made with ``signoff sim`` while other
simulations shared the machine read 15 to 40% more CPU for the same transient. In the clean-clone CI
run of commit 21f1b68 (started 2026-12-23 15:27, empty HOME, 8 cores, not finished when this note
was written), the same filter decks took 1462, 1591 and 1735 s of CPU at typical, slow and fast, and
wake_standby 961 s, with every core busy. With the drawn core, the new drive, the non-overlap
without delay cells, the charge tolerance, xmu=0.45 and the step 8 us after enable, a filter run is
14.55 us long and the typical run has 29,247 time points, 65 in each 32 MHz period, at about 31 ms
each; the filter runs took 892 to 1016 s of CPU with eight runs sharing the machine (``signoff
sim``, 2026-12-23). The drawn core costs about 1.7 times the schematic's per time point.

In the clean-clone CI run of commit 5ec7eb9 (``.ci/run``, empty HOME, 8 cores, 2026-12-23), the
whole of CI took 51 min of wall time (3,078 s) and ended SIGNOFF PASS for the core and SIGNOFF OPEN
for the filter, with the same figures as the ``signoff sim`` runs. Its longest bench was trim_ends
at slow, 1,709 s of CPU for 26.5 us; trim_ends at fast took 1,464 s, the eleven filter runs 837 to
974 s each and wake_standby 537 s. The ngspice runs that the command benches time add up to 404 min
of CPU; the deck benches print no CPU time and are not in that sum. A machine of two cores would
need over 200 min, past the 120 min limit. The cost of a whole-circuit run is still listed in
``signoff/pending`` (filter_cpu).

On 2026-12-24 the power-down bench moved from gear with reltol=1e-4 to trap damped by xmu=0.45
with the filter bench's tolerances, at the same 1 ns steps and timing. Its runs took 250, 312 and
283 s at typical, slow and fast for 10,625, 10,572 and 10,648 time points, where gear took 533 s
and 24,787 time points at typical (``signoff sim``, 2026-12-24, one ngspice thread each, timed from
the run folders because a deck bench prints no CPU time). Every run finished without an ngspice
error. Trap reads 0.0176, 0.0032 and 0.539 uA, where gear read 0.0166 uA at typical and 0.537 uA at
fast. The filter decks did not change. One filter run at typical took 886 s of CPU for 29,247
time points, 63.5 in each 32 MHz period while the clocks run (``signoff sim``, typical, 2026-12-23,
with other simulations sharing the machine). The power-down runs took about 10.5 min of CPU
each in the CI run of commit 5ec7eb9, so CI should take about 17 CPU-min less, about 263 of its
about 280 CPU-min. That is short of the 240 CPU-min aimed at, and the trim_ends runs still start
last and set the end of the run. The other levers tried that day did not hold up, and none is in
the benches (Trim ends in the filter run, Shorter step-fit window, KLU on the drawn core, Shorter
power-down run). Since commit f2bd176 the power-down bench runs gear with reltol=1e-4 again, because damped
trap stopped at slow on the core with joined fingers (Stops on the mirrored core).

In the clean-clone CI run of commit e063295 (``.ci/run``, empty HOME, 8 cores, 2026-12-24), on
the first drawn core with the power-down bench on damped trap and the new packet bench, the whole of
CI took 2,876 s (48 min) and ended SIGNOFF PASS for the core and SIGNOFF OPEN for the filter. Its
longest bench was trim_ends at slow, 1,618 s of CPU (1,359 s at fast). The eleven filter runs took
854 to 1,004 s each, wake_standby 512 s, the three packet runs about 210 to 230 s each, and the
ngspice runs that the command benches time add up to 246 min of CPU. The deck benches print no CPU
time. Read from their run folders, the power-down runs took 246 to 269 s and the dutygen runs 89 to
111 s, so the run comes to about 265 CPU-min, against about 240 aimed at. A machine of two cores
would need about 135 min, past the 120 min limit, so the cost of one whole-circuit run is still
listed (filter_cpu).

In the clean-clone CI run of commit 6b1c47f (``.ci/run``, empty HOME, 8 cores, 2026-12-24), on the
mirrored core with steps of at most 0.5 ns (0.35 ns for the trim ends), the whole of CI took
3,419 s (57 min) and ended SIGNOFF PASS for the core and SIGNOFF OPEN for the filter. Its longest
bench was trim_ends at slow, 2,044 s of CPU for 26.5 us (2,033 s at fast). The eleven filter runs
took 998 to 1,104 s each, about 87 time points in each 32 MHz period, and wake_standby 672 s. The
ngspice runs that the command benches time add up to 292 min of CPU, and the deck benches ran
about 19 min, read from their run folders, so the run comes to about 312 CPU-min. The supply-ramp
operating point of each whole-circuit run took about 100 s of CPU in a copy of the deck of
mismatch sample 1 run alone (2026-12-24). At 10 ns steps it took 12 s and ended within 8 uV of it
on the outputs, but with the slow and fast models in the same deck (its supply left at 1.2 V) it
went NaN at 10 ns with the fast models and at 20 ns with the slow ones, so it stays at 1 ns. A
machine of two cores would need about 160 min, past the 120 min limit.

Three more levers were measured on 2026-12-24 on short copies of the typical filter deck (optran and
1.5 or 3 us of transient, each pair started together, outside the benches). The extracted core costs
about 20% more per time point than the schematic core, because Magic lists each finger of the
multi-finger switches as its own MOS (70 devices where the schematic has 16), and 280 floating
conductors are left reached only by capacitors to vss once the reduction moves their couplings.
Joining parallel fingers into one device with ng fingers (junctions summed per net) and dropping
those isolated nets cut the transient's CPU by 17% (86.7 to 72.2 s), and the core configuration
passed with it. Grouping the trim switches per bit (tried on the schematic only) saved a further
17%, and resistor units three times longer 7%, but both need the core drawn again, and per-bit
wiring adds to the deselected residue that sets the trim reach. Merging the CMFB and master
resistor strings saved nothing, and abstol, vntol and reltol of 2e-3 left Newton at about 4.5
iterations a time point in the clocked part. A supply ramp of 1 us run for 3 us in place of 10 us
read the same typical figures to four digits (252.3 kHz, Q 0.7195, wake-up 2.25 us, 647.8 uA,
offset 0.874 mV) and saved about 80 s a run.

With the joined fingers, the 3 us ramp and the step 7 us after enable, the fast filter run stopped
with 'timestep too small' at 9.218 us (``signoff sim``, 2026-12-24), again at phi's falling edge,
which at fast comes 0.2 to 0.5 ns before the next clock rise. The typical filter, standby and slow
trim_ends runs finished. The standby run ended 5 us after enable failed its own settling check
(spread 2.86% over the last 2 us). None of these changes went into the benches then, because each
netlist or timing change moves the stops and only a full set of runs shows whether a set finishes.
The joined fingers, the dropped nets and the 1 us ramp are in the benches since commit 4648d36,
with the step still 8 us after enable and steps of at most 0.35 ns (see below).

In the clean-clone CI run of commit e3647c2 (``.ci/run``, empty HOME, 8 cores, 2026-12-24), with
the trim search and the model in each wake run and the controller in the wake and standby runs, the
whole of CI took 4,256 s (71 min) and 24,958 s of CPU (416 min, read by ``/usr/bin/time -v``), and
ended SIGNOFF PASS for the core and SIGNOFF OPEN for the filter. Its longest bench was trim_ends at
fast, 2,253 s of CPU in ngspice for 26.5 us (2,217 s at slow), which has no controller. The eleven
filter runs took 1,371 to 1,740 s of CPU in ngspice each (fast the most), and wake_standby 892 s.
Each wake run spent a further 58 to 71 s on the block simulations and the trim search at 1.2 V and
27 C, and at slow and fast 56 to 63 s more on the block simulations of the model's corner. A
machine of two cores would need about 210 min.

In the clean-clone CI run of commit a4b8c4c (``.ci/run``, empty HOME, 8 cores, 2026-12-25), whose
circuits are those of e3647c2 and whose benches differ only in the model's step fit, now one
procedure (``::modelfit::step_fit``), the whole of CI took 3,635 s (61 min) and 22,285 s of
CPU (371 min, read by ``/usr/bin/time -v``), and ended SIGNOFF PASS for the core and SIGNOFF OPEN
for the filter, csc_settling the only failed row. Its longest bench was trim_ends at fast, 1,802 s
of CPU in ngspice (1,788 s at slow). The eleven filter runs took 1,273 to 1,582 s of CPU in ngspice
each and wake_standby 823 s. The row table that ``plot/rows.tcl`` writes from this run's values
equals the committed one. A machine of two cores would need about 186 min. A clean clone with no
shared lock folder beside it reads the lock check as not applicable, so this run was made from a
clone placed beside it, after a first start from a clone elsewhere was stopped at the core's checks.

In the clean-clone CI run of commit a697f4b (``.ci/run``, empty HOME, 8 cores, 2026-12-26), on a
machine whose processor reads as an 8-core Intel Xeon at 2.00 GHz, the whole of CI took 7,906 s
(132 min) and 40,668 s of CPU (678 min, read by ``/usr/bin/time -v``), and ended SIGNOFF PASS for
the core and SIGNOFF FAIL for the filter. The eight filter runs at typical and slow that finished
took 3,076 to 3,349 s of CPU in ngspice each and wake_standby 1,888 s, about 2.2 times the figures
of the run of a4b8c4c. The filter run at fast and both trim_ends runs passed the benches' limit of
60 minutes and were stopped, and mismatch sample 7 stopped in ngspice with 'timestep too small' at
12.346 us (Stops on the mirrored core). The fast filter run, run alone on the same machine, passed
its limit too (``signoff sim signoff/ellwakefilter.toml filter --corner fast``, 2026-12-26). The
layout change of that commit does not set the cost: a 4 us copy of the typical filter deck took
645.0 s of CPU on the extraction of f5fc0bc and 645.2 s on that of a697f4b, for 15,407 and 15,383
time points, the two run side by side (2026-12-26). At typical the filter run read the corner, Q,
wake-up, supply current and offset of the run of e3647c2 (249.2 kHz, 0.7192, 2 us, 649.2 uA,
0.87 mV), and at slow a Q of 0.7269 against 0.7268.

In the clean-clone CI run of commit 4648d36 (``.ci/run``, empty HOME, 8 cores, 2026-12-26), the
first with the controller replayed in Icarus, the joined fingers, the 1 us supply ramp, steps of at
most 0.35 ns in every whole-circuit run and every run started at once, the whole of CI took 5,185 s
(86 min) and 38,460 s of CPU (641 min, read by ``/usr/bin/time -v``); for its last 30 min, decks
run outside the benches shared the machine. It ended SIGNOFF PASS for the core and SIGNOFF FAIL
for the filter, because mismatch sample 2 stopped at 10.690 us and the power-down deck at slow at
1.006 us (Stops on the mirrored core). The short benches had ended about 20 min into the filter
configuration. The two trim_ends runs, at normal priority, then held two cores and took 3,644 s
(slow) and 3,765 s (fast) of CPU; the ten filter runs that finished took 2,025 to 2,176 s each and
wake_standby 1,313 s. A clean-clone CI run of a98fc8e before it, with the controller replayed and
0.35 ns steps but the extraction as drawn and the 10 us supply ramp, was stopped by hand after
39 min, when its filter runs had had 8 min of CPU each and the run was projected to take about
110 min.

The clean-clone CI run of commit f2bd176 (``.ci/run``, empty HOME, 8 cores, 2026-12-26) runs the trap decks of 4648d36 again, with the power-down bench on gear. Mismatch sample 2
stopped again at 10.690 us, after 1,627 s of CPU, 76 min into the run, and the bench then started
its gear run at normal priority, which alone took 2,695 s of CPU as a deck run outside the benches
(2026-12-26); in CI it took 2,276 s of CPU and set the end of the run. The whole of CI took 7,005 s
(117 min) and 42,036 s of CPU (701 min, read by ``/usr/bin/time -v``), and ended SIGNOFF PASS for
the core and SIGNOFF OPEN for the filter, csc_settling the only failed row. Its longest bench was
the gear run of mismatch sample 2 with its stopped trap run, 3,903 s of CPU in ngspice. A machine of
two cores would need about 350 min.

The same CI run did not finish within the 120 min limit of the landing check on its machine. Each
filter run's ngspice time is mostly device evaluation: on a 4.5 us copy of the typical filter deck
of that run (outside the benches, 2026-12-26), 471 of 557 s went to loading the matrix, 79 s to
factoring it, and a profile of the running deck put 42% in the kit's PSP model, 13% in the maths
library it calls and 8% in the r3_cmc resistor model. The matrix had 4,360 equations, most of
them inner nodes of the kit's MOS. Of the core's 140 MOS, 124 were the trim cells' switches, whose
gates are static, and 94 devices (78 cap_cmim and 16 rppd, the dummies) had every terminal on one
net.

A first further reduction joined the trim cells of one bit on one side into one cell (their
switches as fingers, their capacitors as one cap_cmim with the summed area and perimeter) and left
the core 36 MOS and the deck 3,700 equations. The sign-off then refused the netlist as an
extraction of the core (cap_cmim 16 against 68 in the schematic, MOS 36 against 140, nets 51
against 103, counting parallel devices as one; clean-clone CI run of 7f7fb02, 2026-12-26, which
ended SIGNOFF FAIL within minutes), because the cells' bottom plates are distinct nets. The
reduced extraction (``layout/reduce.tcl``) now joins only devices between the same nets: fingers,
as before, and parallel capacitors, into one cap_cmim with the summed area and perimeter (the
integrating capacitors' 19 units each and the fixed Csc units, 92 capacitors into 6). The kit's
cap_cmim takes its value from area and perimeter, and its mismatch once per device with a sigma
that falls as one over the root of the area, so the joined capacitor keeps its value and its
spread. It also drops the 94 devices with every terminal on one net (78 cap_cmim and 16 rppd
dummies). The typical filter deck then has 4,116 equations against 4,360. The 4.5 us copies below ran seven at a time (outside the benches, 2026-12-26, typical,
from the deck of the CI run of f2bd176).

===========================================  ===========  ==========  ========  =========  ==============
Deck                                         Time points  Rejected    Newton    CPU (s)    d, 4 to 4.5 us
===========================================  ===========  ==========  ========  =========  ==============
trap, xmu=0.45, steps of at most 0.35 ns     17,029       1,002       74,387    653        0.5622
the same, trim cells joined (dropped)        17,019       997         74,306    490        0.5614
trap, xmu=0.45, 0.7 ns                       11,392       1,091       59,239    513        0.5596
trap, xmu=0.45, 1 ns                         9,937        1,187       56,181    508        0.5490
gear, 0.7 ns                                 14,430       2,146       76,106    645        0.5628
gear, 1 ns                                   12,847       2,128       72,275    630        0.5618
gear, 1.5 ns                                 11,758       2,129       69,688    599        0.5634
===========================================  ===========  ==========  ========  =========  ==============

The deck with joined trim cells started after the others and ran its end with fewer runs beside
it, so its CPU figure flatters it; its matrix load time fell from 471 to 361 s for the same Newton
iterations, and its duty cycle per 0.5 us stayed within 0.4% of the deck before it from 2.5 to
4.5 us, and its outputs within 0.1 mV. Gear took no fewer Newton iterations, because it rejected
twice the time points. Trap at 1 ns saved a quarter of the iterations, but its duty cycle ran 2.4%
away from the 0.35 ns deck at 4 us.

The filter bench was then run with steps of at most 0.7 ns, the step 6.5 us after enable and the
present reduction (``signoff sim``, typical with its mismatch samples, slow and fast, 2026-12-26,
ten runs sharing eight cores). Every run finished without a stop.

=================  ===========  ==================  ============  ============  ========  ============
Run                CPU (s)      Spread before step  Wake-up (us)  f3dB (kHz)    Q         Model (%)
=================  ===========  ==================  ============  ============  ========  ============
typical            1,429        0.21%               2.25          249.6         0.719     1.499
sample 1           1,447        2.62%               4.5           253.0         0.7176
sample 2           1,442        0.38%               2.75          249.2         0.7144
sample 3           1,445        1.21%               2.25          248.0         0.7172
sample 4           1,506        0.53%               4.25          250.8         0.725
sample 5           1,427        1.67%               2.25          248.7         0.7185
sample 6           1,463        1.04%               2.25          249.5         0.7196
sample 7           1,473        1.36%               2.25          245.4         0.7169
slow               1,621        1.97%               4.25          251.9         0.7272        2.659
fast               1,464        2.47%               4.0           248.0         0.7131        0.571
=================  ===========  ==================  ============  ============  ========  ============

The same bench with steps of at most 0.35 ns read at slow 247.1 kHz, Q 0.7274, a model error of
0.770% and a spread of 0.51% (1,733 s of CPU), and at fast 248.1 kHz, Q 0.7121, 0.611% and 0.78%
(1,778 s), each run alone beside at most two others (``signoff sim``, 2026-12-27). So 0.7 ns moved
the corner at slow by 1.9% and its model error to 2.659% against the row's 3%, and the spread
before the step reached 2.62% against the bench's 3%. At slow the duty cycle under 0.7 ns fell to
0.638 at 6 us and rose to 0.659 after the step. The larger step moves the corner by more than the
sign-off can spare, so the wake variant keeps steps of at most 0.35 ns. At 0.35 ns the earlier step
moved the corner at slow from 249.2 to 247.1 kHz and at fast from 247.6 to 248.1 kHz, against
the CI run of f2bd176, as the duty cycle at slow still rises by about 1% after the input step.

The wake variant's step now comes 6.5 us after enable, and a run ends at 13.05 us instead of
14.55 us. In the runs of f2bd176 the duty cycle per 0.5 us was within 1.2% of its mean over the fit
window from 5.5 us after enable on at every corner and sample, and its spread per reference period
over the 2 us before a step 6.5 us after enable would have read 0.61% to 2.17% against the bench's
3%, where the 2 us before the step at 8 us read 0.01% to 1.27%. The standby variant, whose own
check failed when it ended 5 us after enable, keeps 8 us.

In the clean-clone CI run of commit 6a8d379 (``.ci/run``, empty HOME, 8 cores, 2026-12-27), with
the reduction above and the input step 6.5 us after enable, the whole of CI took 5,217 s (87 min)
and 38,938 s of CPU (649 min, read by ``/usr/bin/time -v``), and ended SIGNOFF PASS for the core
and SIGNOFF OPEN for the filter, csc_settling the only failed row. The ten filter runs that trap
finished took 1,897 to 2,031 s of CPU in ngspice each, against 2,045 to 2,189 s in the run of
f2bd176, and the trim_ends runs 3,712 and 3,780 s against 3,784 and 3,861 s, so joining the
capacitors saved little. Mismatch sample 8 stopped under trap at 2.157 us after 325 s, and its gear
run took 2,460 s. The longest benches were the trim_ends runs, which ended about 73 min into the
run, and the filter runs ended about 8 min later. A machine of two cores would need over 5 hours.
The same runs made alone or beside one or two others take about 1,750 s (``signoff sim``, above),
so a run's CPU time grows by about 15% when every core is busy.

Trim ends in the filter run
---------------------------
The trim ends were moved into the filter bench's transient at slow and fast, after the step fit.
Code 16 ran until 14.55 us, then code 0 and code 31 were each held 8 us, so the ends needed no
wake-up or supply ramp of their own. The runs took 1,898 and 1,679 s of CPU for 30.55 us at slow
and fast. In the CI run of commit 5ec7eb9 a filter run took about 900 s and the trim_ends runs took
1,709 and 1,464 s. The rows read as below (``signoff sim``, 2026-12-24, every run finished).

==========================================================  ===============  ===============
Run                                                         Slow (%)         Fast (%)
==========================================================  ===============  ===============
trim_ends bench, first segment 10 us (2026-12-23)           16.55, 14.64     16.02, 15.18
filter run, step held through the trim ends                 17.03, 14.06     17.17, 13.86
filter run, input back at rest at the first code change     17.11, 14.13     17.07, 13.85
trim_ends bench, first segment 8 us                         17.01, 14.01     16.83, 13.95
==========================================================  ===============  ===============

Each pair is the reach below and above code 16. The met row trim_reach_high at fast would have
failed, so the trim ends stay in their own bench with a 10 us first segment. The runs after the
change agree with each other within 0.35 points. The locked duty cycle at code 31 is still
falling at the end of its 8 us. At fast it reads 0.5305, 0.5277, 0.5235 and 0.5228 in the last four
microseconds of the 8 us run, and at slow the merged run fell from 0.762 to 0.750 over its last
3 us. The bench's check allows a 3% spread over the last 2 us and does not see a drift this slow.
The unchanged trim_ends bench at fast read 16.02% and 15.18% again (``signoff sim``, 2026-12-24,
1,476 s of CPU), with codes 0 and 31 at 0.3813 and 0.5230 as in the 8 us run (0.3819 and 0.5232).
Only its code 16 reference differs, 0.4540 from 8.5 to 10.5 us against 0.4591 from 6.5 to 8.5 us,
because d at code 16 steps down about 1% between 8 and 9 us after the start (0.4590, 0.4543 in
successive microseconds), with a spread of 2.93% against the check's 3%. The reach above code 16
at fast so rests on a reference that is not settled.

Shorter step-fit window
-----------------------
The step fit was rerun on the record of the typical filter run of 2026-12-23 with shorter windows.

==============  ===========  ========  ======
Window (us)     f3dB (kHz)   Q         Gain
==============  ===========  ========  ======
6.00            247.388      0.7197    0.9921
5.75            247.556      0.7204    0.9918
5.50            247.774      0.7214    0.9915
5.00            248.494      0.7247    0.9903
4.00            251.459      0.7372    0.9853
3.00            260.296      0.7710    0.9687
==============  ===========  ========  ======

Only 5.75 us stays within 0.2% of the 6 us figures, and it would save 0.25 us of 14.55. The
window stays 6 us. The fitted gain still rises with the window, so the output creeps on after the
second-order response has settled, and the 6 us figures carry part of that creep too.

KLU on the drawn core
---------------------
With ``.options klu`` the typical filter deck took 742 s of CPU against 886 s, 16% less, for
29,197 time points, and read 247.25 kHz and Q 0.7209 against 247.39 kHz and 0.7197. The power-down
deck at fast took 216 s against 258 s and gave the same figures to six digits (decks run outside
the benches, 2026-12-24). The trim ends at fast, run in the filter transient with the step held,
then failed the bench's own check at code 0 with KLU (spread 3.0%), where the same deck without
KLU passed. KLU moves the numerical wander of the duty cycle at fast (Duty cycle wanders at fast)
enough to void a run, so it is not in the benches. The mismatch samples were not run with it.

Shorter power-down run
----------------------
A power-down run cut to 4.5 us, with the current averaged from 3.5 to 4.5 us, read 0.547 uA at
fast, 1.6% above the 5.5 to 6.5 us average. The input pins read 1.03 uA there against 0.56 uA
later, and that current was still falling. The run keeps its 5 us in power-down, which costs
about 40 s of CPU a microsecond under trap.

Duty cycle wanders at fast
--------------------------
At fast the filter bench failed its own check that the locked duty cycle has settled before the
step: its duty cycle per reference period wandered between about 0.430 and 0.445, a spread of 3.0
to 3.7% over the 2 us before the step against the bench's 3% (trap, CI run of 2026-12-23 and three
runs at fast on 2026-12-23). The wander is numerical. The duty-cycle generator alone at fast, with
vctrl held by ideal sources and its bias and clock entry as in the top, gives these spreads of the
duty cycle per reference period over 3.5 us (decks outside the benches, 2026-12-23, not committed):

=========================================  ===========  ===========  ===========  ===========
Generator, setting                         0.2 ns       0.5 ns       1 ns         2 ns
=========================================  ===========  ===========  ===========  ===========
first generator, trap                      0.0%         2.1%         3.7%         6.0%
first generator, gear                                                             0.5 to 1.9%
ramp through the threshold, trap                        0.0 to 1.5%  0.1 to 3.2%  1.2 to 2.6%
ramp through the threshold, gear                        0.0 to 0.3%  0.4 to 0.6%  0.6 to 3.8%
=========================================  ===========  ===========  ===========  ===========

The first row is at fast only; a range runs over typical, slow and fast (gear with 2 ns steps
stopped at typical).
Trap's error in locating the crossing within a 1 to 2 ns step reaches several per cent of a 31 ns
period, and the first generator's parked detector (next note) made the crossing time depend on the
path of the parked state. The whole-circuit benches now try gear with 1 ns steps first.


Csc top plate short of its target at slow
-----------------------------------------
The filter bench now reads each Csc top plate 3 ns before phi1r or phi2r falls, over the 2 us before
the step, against the node that the phase connects it to. At slow the n-side plate ends phi1r 0.43%
of the 0.1 V step away from vmp, and the p side 0.10%, against the 0.1% of the row csc_settling
(signoff sim, slow, 2026-12-23). The residual is nearly the same in all 8 phases, and it shrinks
towards the end of the phase (0.55% 10 ns before the fall, 0.37% 1 ns before). That points to the
plate lagging the ripple that phi puts on vmp and vmn, more than to an unfinished exponential. The
bench's 1 ns steps also do not resolve the switches' 1.6 ns settling (Csc branch current read 2%
low), so part of the figure may be numerical. With the slow drive divider and the drawn core the
figure is 0.553% at slow, 0.853% at typical, 0.311% at fast and 0.79 to 0.91% over the mismatch
samples (``signoff sim``, 2026-12-23). The drawn core adds about 45 fF from each top plate to vss
(Csc plate couplings, below).
Nothing in the switches is changed yet, and the row stands in ``signoff/pending``.

The row now reads the packet bench (``benches/packet.tcl``). It simulates the drawn core alone at
0.1 ns steps over six reference periods, with the master opamp, CMFB, drive and bias of the top,
the reference phases from ellwake_refphase behind the top's clock gate, and phi and phib from kit
drivers at each corner's locked duty cycle. clk_ref rises 7 ns after clk, as in the whole-filter
benches. phi rises 1.10, 1.72 and 0.76 ns after clk falls at typical, slow and fast, as
ellwake_dutygen does with the drawn core as its load (a side deck, run outside the benches on
2026-12-24). Each plate is read 0.5 ns before its phase falls through vdd/2, ahead of the driver's
edge and of the switch's channel charge. The figure is the differential residual, cscp - cscn
against vmn - vmp at the end of the sample phase and against vgmp - vgmn at the end of the dump
phase, over the differential step. Each plate's own residual is printed beside it and not judged,
because it also carries the common-mode movement of vgm and of the drive, which the fully
differential integrator rejects. The table gives the worst of the last three periods, signed, with
a positive residual short of the target (``signoff sim``, drawn core, 2026-12-24).

==========================================  =========  =========  =========
Residual (%)                                Typical    Slow       Fast
==========================================  =========  =========  =========
Sample phase, differential (row)            -0.037     +0.197     -0.009
Sample phase, p plate                       +0.359     -0.108     +0.288
Sample phase, n plate                       -0.606     +0.471     -0.417
Dump phase, differential (row)              -0.113     -0.732     -0.043
Dump phase, p plate                         +0.148     -1.705     +0.048
Dump phase, n plate                         -0.519     +0.838     -0.178
Phase end after phi falls (ns)              4.7        0.9        7.8
==========================================  =========  =========  =========

The row misses at slow in both phases and at typical in the dump phase. In the dump phase the
reading comes 0.4 ns after phi falls at slow and 4.2 ns after at typical. Each phi and phib edge
steps the R-MOSFET branch current, which flows into vgmp and out of vgmn, and the master opamp
takes several nanoseconds to bring vgm back, so vgmp - vgmn swings by about 4 mV at slow and the
plates cannot follow. Read 1 ns before the phase falls, before phi falls, the same run gives
+0.026% at slow, and 5 ns before it +0.020% at typical, so the dump switch itself settles. In the
sample phase the differential residual holds at 0.16 to 0.20% from 0.1 to 5 ns before the fall at
slow. There vmp and vmn still ramp by about 0.1 mV/ns with the branch current, and each plate lags
its drive node by its switch's time constant. Msamplen, which passes vmp at 0.25 V, has less
overdrive than Msamplep, which passes vmn at 0.05 V, so the n plate lags vmp by about 0.5 mV, as
for a time constant near 4.5 ns, and the p plate lags vmn by about 0.1 mV.

The attempts below changed switch sizes in design/make_core.tcl for the run only and used the
schematic core at slow (``signoff sim --schematic``, 2026-12-24). The first row is the drawn core's
run above, for reference. The third column reads the dump phase 1 ns before it falls, in %. The
pedestal is the step of cscp - cscn from the reading to the rise of the dump phase, which the sample
switches' channel charge and gate coupling leave on the plates, the worst of three. The figure does
not count it.

=======================================  ==========  ==========  ==================  ==============
Core at slow                             Sample (%)  Dump (%)    Dump 1 ns earlier   Pedestal (%)
=======================================  ==========  ==========  ==================  ==============
Drawn core, switches 1 um                +0.197      -0.732      +0.026              -0.028
Schematic, switches 1 um                 +0.194      -0.248      +0.042              -0.047
Schematic, sample switches 2 um          +0.081      -0.248      +0.042              -0.075
Schematic, sample and dump 2 um          +0.082      -0.243      +0.014              -0.075
Schematic, sample 2 um, dump 4 um        +0.082      -0.187      +0.007              -0.074
=======================================  ==========  ==========  ==================  ==============

Sample switches of 2 um halve the lag and meet the row in the sample phase, at the cost of a
pedestal that grows from 0.047% to 0.075%. Wider dump switches barely move the dump phase at slow,
where phi's edge comes 0.4 ns before the reading. At typical the reading comes 4.2 ns after phi
falls, on the slope of vgm's recovery, and there a faster dump switch follows it. On the schematic
core at typical the dump phase read 0.229% with 1 um dump switches, 0.103% with 2 um and 0.049% with
4 um, and the sample phase 0.058% in all three (``signoff sim --schematic``, 2026-12-24). A wider
dump switch also leaves more channel charge on vgm as it opens. A further run on the drawn core at
slow with clk_ref 14.5 ns after clk (the bench changed for the run only), so that the phases end 8.4
ns after phi falls, read 0.327% (sample) and 0.172% (dump), still falling over the three periods, so
the opamp's recovery lasts longer than 8 ns at slow. The dump phase at slow needs its end kept out
of that recovery, either by a clk_ref whose edges the receiver places late in phi's high phase or by
reference phases retimed from the switch clock, and neither is in the circuit. The switch sizes in
the core are unchanged, and the row stays in ``signoff/pending``.

On the mirrored core, with the locked duty cycles of its filter runs (0.556, 0.661 and 0.459), the
packet bench reads the differential residual at the end of the sample and dump phases as 0.038%
and 0.239% at typical, 0.197% and 0.211% at slow, and 0.014% and 0.076% at fast (``signoff sim``,
2026-12-24), with the phases ending 4.5, 0.8 and 7.8 ns after phi falls. The dump phase at slow
falls from 0.732% to 0.211%, with equal xm couplings on both sides, and at typical it rises from
0.113% to 0.239%. The row still misses at typical and slow.

Master drive ripple
-------------------
The first master drive took vmp and vmn from eight 2 kOhm units on vcm, with 3 pF on each node.
That divider recovered from each Csc sample within about 20 ns, so the R-MOSFET branches saw the
dip that follows phi1r's rise while the sample, taken at phi1r's fall, did not. The branches also
pull vmp and vmn towards vss through M2 while phi is low, so both moved by a few millivolts in
every 32 MHz period. Over phi's on-phases vmp - vmn read 1.04% below its value at phi1r's fall,
which raises the locked duty cycle and the corner by about as much. The vcm pin carried 33.6 uA,
about 26 uA of it for the divider, and so sat 6.7 mV low behind the bench's 200 Ohm.

The new divider is 11 units of 20.6 kOhm, two above vmp, eight between vmp and vmn and one below
vmn, with the split set for the 2.7 uA that the branches and Csc draw from vmp. It draws about
3.9 uA and recovers over about 0.3 us, so each sample's charge stays on the hold capacitors. An
8 pF capacitor across vmp and vmn holds the difference that the lock reads. Across the pair it
does four times the work of the same area split into one capacitor on each side, and the two 3 pF
capacitors stay for the common mode. A switch at the divider's top opens it in power-down, so the
hold capacitors drain to vss instead of charging from vcm.

Both columns below come from whole-circuit decks written from the filter bench's typical deck,
cut to 6 us, and run outside the benches on 2026-12-23 (not committed). Each figure is taken over
the seven whole reference periods from 4.0 to 5.76 us.

==========================================================  ============  ============
Figure                                                      First drive   Present
==========================================================  ============  ============
vmp - vmn over phi's on-phases against phi1r's fall (%)     -1.04         -0.12
Whole lock error, with the virtual grounds (%)              -2.63         -1.72
vmp and vmn movement in a 32 MHz period, median (mV)        4.5, 3.2      5.1, 4.2
vmp and vmn movement in a period with a sample (mV)         25.7, 24.1    10.8, 8.7
Highest vmp (mV)                                            241.2         245.5
vcm pin current in run (uA)                                 33.6          11.1
vcm pin voltage (mV)                                        393.3         397.8
Locked duty cycle                                           0.533         0.527
==========================================================  ============  ============

The rest of the lock error comes from the master's virtual grounds, which sit 2.1 mV apart on
average over phi's on-phases and 1.1 mV apart at the end of the dump. It belongs to the master
integrator, not the drive, and did not change. Taken one side at a time, each drive node's branch
mean against the Csc sample of the same node reads -6.4% and +1.2% before and -5.4% and +2.1%
after. Those figures carry the virtual grounds' common mode, which the fully differential integrator
rejects, so they are not the lock's error.

On the new drive the filter bench reads a corner of 248.1 kHz, Q 0.719, wake-up 1.75 us,
d = 0.520, 645.3 uA of supply current, an output common mode of 397.2 mV and a vcm load of
11.13 uA (signoff sim, typical, 2026-12-23). With the first drive it read 251.0 kHz and 33.6 uA,
so the corner fell by 1.2%, close to the drive error removed. The power-down bench reads 0.017 uA
on the vcm pin and 0.565 uA of supply current at fast (signoff sim, fast, 2026-12-23).

On the schematic core, with the filter bench's step 8 us after enable, the filter runs read 248.1,
249.6 and 249.6 kHz and Q 0.719, 0.728 and 0.711 at typical, slow and fast, with vcm loads of 11.1,
10.1 and 12.2 uA, and the standby variant woke in 1.25 us (``signoff sim``, 2026-12-23), but the
trim_ends run at slow stopped in ngspice at 26.13 us. The drive is now in the circuit, with the
drawn core and damped trapezoidal integration (Trap ringing and damped integration), and the filter
bench reads vcm loads of 11.1, 10.2 and 12.3 uA at typical, slow and fast.

Solver and clock-path trials on 2026-12-23
------------------------------------------
Several changes aimed at the filter run's CPU time and at the simulator stops were built and run
with ``signoff sim`` on 2026-12-23. Each one that saved CPU also changed which runs stopped or
failed their own checks. The non-overlap fed back from the drivers, the charge tolerance of 0.1 pC
and the step 8 us after enable are now in the circuit and benches, together with the new master
drive, the drawn core and xmu=0.45 (Trap ringing and damped integration); the RC reset pulse, gear
and the shunt are not.

=================================================================  =========  ====================
Change, against the benches of the CI run of commit 80c03c5         CPU (s)    Result
=================================================================  =========  ====================
none, typical, 18.55 us                                             1086       251.0 kHz, Q 0.719
reset pulse from an RC delay, non-overlap fed back from the         840        250.5 kHz, Q 0.721
drivers (three gate delays), typical
and a charge tolerance of 0.1 pC (chgtol), typical                  641        250.7 kHz, Q 0.719
and the step at 8 us (14.55 us), slow and fast                      564, 544   254.0 and 253.6 kHz
the same, mismatch samples 1 to 8                                   533 to     sample 1 stopped at
                                                                    539        3.81 us, the others
                                                                               247.7 to 254.4 kHz
charge tolerance of 1 pC, typical                                              stopped at 13.16 us
=================================================================  =========  ====================

About 64 time points fell in each 32 MHz period with these changes, against 105. The RC delay's
slow edge let trap place the end of the reset pulse as loosely as the ramp's crossing: with vctrl
held near d = 0.35 at fast, phi's high time took 10.24 to 10.95 ns from period to period (trap,
1 ns), and the trim_ends run at fast failed its own settling check at code 0 (6.0% over 2 us). With
the delay cells back and only the non-overlap changed, the high time spread 10.12 to 10.53 ns.
Gear placed it within 0.06 ns, but stopped a whole-circuit run at typical (1.19 us) and the
trim_ends run at slow (7.35 us), and took about half as long again per microsecond.

Mismatch sample 1 stopped at the same instant (3.81 us, at phi's falling edge) with ngspice's
default iteration limit per time point as with the benches' 100, so the stop is not Newton running
out of iterations. With ``rshunt=1e9``, a 1 GOhm resistor from every node to ground, it ran to its
end (533 s, 250.3 kHz, Q 0.718), but with the drawn core in place (next note) the same settings
stopped the wake_standby run at 2.19 us and the trim_ends run at fast, and the fast filter run
failed its settling check (3.2% over 2 us). The shunt would draw about 0.4 nA from a node at 0.4 V.

Extracted core in the whole circuit
-----------------------------------
The whole-circuit benches now simulate the drawn core. ``make build`` extracts it with ``signoff
extract`` and ``layout/reduce.tcl`` moves each coupling under 1 fF that touches neither a Csc top
plate nor a trim cell's bottom plate to vss at both of its nets, summed into one capacitor a net
(2,585 of 3,780 couplings, over 556 nets). The filter and crossings configurations name the result
as the core's ``extracted`` netlist. Magic's full netlist made a filter run take over 46 min of CPU
unfinished. The couplings of the Csc cells stay as drawn, because a deselected cell's bottom plate
is shorted to its top plate: moved to vss, they counted as Csc at every deselected bit, and a first
reduction that moved them read the span above code 16 at 15.00% at typical and 14.84% at fast
against 15.41% and 15.29% with them kept (csc bench, filter configuration, 2026-12-23).

An earlier trial dropped the four trim-sized cells of each Csc array's fixed part, because the
extracted Csc at code 16 read 3.8 to 4.6% above the schematic's, and read a corner 3.3% low. The
cause is in the same extraction: the wiring adds 158 to 178 fF in parallel with each 4.0 pF
integrating capacitor (vg1p to out1p 168.9 fF, vg1n to out1n 170.0, vg2p to out2p 178.3, vg2n to
out2n 157.8), 4.2% on average. The corner follows Csc/C, so the two rises cancel, and dropping the
cells left only the fall of Csc. The cells stay, and the whole circuit on the drawn core reads
247.4, 248.4 and 245.2 kHz at typical, slow and fast, against 248.1, 249.6 and 249.6 kHz on the
schematic core with the same drive (``signoff sim``, 2026-12-23).

The drawn core also adds a differential output offset. The filter bench reads 18.5, 26.0 and
19.7 mV at typical, slow and fast with the 1 mV input, where the schematic read about 1 mV, so the
row loop_sign (at most 20 mV, which only a latched loop was meant to pass) fails at slow and stands
in ``signoff/pending``. The spine's M3 tracks run 0.3 um apart, and its greedy track assignment puts
different nets beside each switch node on the p and n sides: x1p couples 16.9 fF to out2n and
16.8 fF to out1p, x1n 18.3 fF to vg1n and 13.1 fF to vgmp, and the master's xmp and xmn couple 14.0
and 10.2 fF into vg2p and vg2n. A switch node swings between vss and its virtual ground every
32 MHz period, so its capacitance draws charge from the virtual ground as a switched capacitor, and
its couplings carry the swing into the other nets. A spine with the p and n tracks in mirrored
order and vss between each switch node and its neighbours would remove most of it; at 0.6 um a
track, a vss track beside each of the six switch nodes and the four phases adds about 1,200 um2,
which the 40,000 um2 budget (39,508 um2 now) cannot take without a smaller array elsewhere.

Core redrawn as mirror halves
-----------------------------
``layout/core.py`` draws the p side of the core once, with a fixed track plan, and places it
twice in the top cell, the second copy mirrored about the centre line. The circuit first went
back to the first drawn core because its whole-circuit runs stopped in ngspice, and now runs it
with steps of at most 0.5 ns (Stops on the mirrored core). Every net has the same
neighbours as its twin, and the extracted totals of each p and n pair agree to the last digit. Two
twin pairs cross between the sides: each Rfb string ends on the other side's out2, and each Csc
sample switch on the other side's vm. A mirror would lay each crossing on its own image and short
the pair, so the core leaves both ends as ports and the top netlist crosses them:

=============  =================  ==========================================
Core port      Top-level net      What ends there
=============  =================  ==========================================
``fbp``        ``outn``           far end of the p side's Rfb string
``fbn``        ``outp``           far end of the n side's Rfb string
``samplep``    ``vmn``            drive side of the p side's Csc sample switch
``samplen``    ``vmp``            drive side of the n side's Csc sample switch
=============  =================  ==========================================

A bench that places the core alone, such as the csc bench, ties the four ports to the nets they
replace. In each half the C1 and C2 cells share one point-symmetric grid of 8 by 5 cells with one
pair of dummies, and the Csc array sits between that grid and the centre line. The master's two
switches sit above the Csc array, apart from the branch switches. Along the spine each switch node
lies between two nets of its own stage (x1 between out1 and vg1, x2 between vg2 and out2, xm between
vgm and vm). vg1 and vg2 have vss on their other side, and vgm the drive side of its own sample
switch. The trim gate lines and the vss rows
of each Csc array run on to the centre line, where the mirror image joins them.

The table gives the sum of every capacitor on each net of ``build/extracted/ellwake_core.spice``
(``make build``), before on the tree at fbb22a4 (2026-12-23) and after on the mirrored core with
two spare fixed cells (2026-12-24). It holds the extracted wiring capacitance only, not the
capacitors themselves.

=========  ================  ================  ================
Net        Before, p/n (fF)  After, p/n (fF)   Before, p over n
=========  ================  ================  ================
vg1        398.5 / 409.7     316.3 / 316.3     -2.8%
vg2        437.5 / 378.8     321.6 / 321.6     +15.5%
vgm        39.3 / 36.6       9.3 / 9.3         +7.5%
out1       474.7 / 466.1     358.9 / 358.9     +1.9%
out2       499.8 / 442.7     355.0 / 355.0     +12.9%
x1         51.3 / 43.2       37.0 / 37.0       +18.6%
x2         33.1 / 32.5       23.8 / 23.8       +1.9%
xm         38.3 / 21.2       9.5 / 9.5         +80.8%
csc        80.6 / 65.8       69.7 / 69.7       +22.4%
=========  ================  ================  ================

The largest coupling of each switch node into a net other than vss and its own virtual ground
changed as follows. The coupling to its own virtual ground lies across the switch that joins the
two, and is now the same on both sides (x1 17.99 fF, x2 13.72 fF, xm 2.72 fF).

===========  ==========================  ==========================
Switch node  Before                      After
===========  ==========================  ==========================
x1p          out2n 16.92 fF              out1p 6.98 fF
x1n          vgmp 13.09 fF               out1n 6.98 fF
x2p          phib 5.17 fF                out1p 2.13 fF
x2n          vg1n 11.04 fF               out1n 2.13 fF
xmp          vg2p 13.98 fF               x2p 0.93 fF
xmn          vg2n 10.17 fF               x2n 0.93 fF
===========  ==========================  ==========================

The wiring adds fixed capacitance to Csc, so on the first drawn core the span above code 16 fell to
15.4%. The trim-size cell was 3.64 um square rather than 3.44 um, and serves the four fixed
trim-size cells and the 31 trim cells of each side. A 3.6 um cell read only 16.32% above code 16 at
fast. The csc bench of the filter configuration reads on the redrawn core (``signoff sim``,
2026-12-23):

======  =====================  =====================  =============
Corner  Span below code 16     Span above code 16     Steps
======  =====================  =====================  =============
slow    18.09%                 16.84%                 1.09 to 1.24%
fast    17.85%                 16.60%                 1.06 to 1.25%
======  =====================  =====================  =============

Csc at code 16 rises 2.8% at slow, from 1874.4 to 1927.3 fF, read from a copy of the csc deck that
also prints the capacitance at code 16, run on the old and the new extraction (2026-12-23). That is
a little more than the 2.5% aimed at, since a 3.62 um cell falls short of 16.5% at fast. The
wiring's capacitance in parallel with each integrating capacitor fell from 158 to 178 fF to 124.4 fF
(C1) and 127.4 fF (C2), so the corner at code 16 rises by about 4% against the first drawn core.
The core measures 43,393 um2 against 39,508 um2 before and a budget of 48,000 um2.

That rise took the corner at code 16 to 258.5 kHz at slow (below), so two of the four
trim-size cells in each Csc array's fixed part became spares: each keeps its place in the array,
with both plates on the Csc strap, and adds only its bottom plate's fringe to Csc. Csc at code 16
falls by about 2.5% and each step grows in proportion. The csc bench then reads (``signoff sim
signoff/ellwakefilter.toml csc``, 2026-12-24):

=======  =====================  =====================  =============
Corner   Span below code 16     Span above code 16     Steps
=======  =====================  =====================  =============
typical  18.44%                 17.13%                 1.10 to 1.27%
slow     18.54%                 17.24%                 1.11 to 1.27%
fast     18.31%                 16.99%                 1.09 to 1.28%
=======  =====================  =====================  =============

A first whole-filter run at typical on the mirrored core with four fixed trim-size cells stopped in
ngspice at 11.66 us, and a run at slow read 258.5 kHz from its record. With two spare cells the
filter runs that finished read these figures (``signoff sim signoff/ellwakefilter.toml filter
wake_standby``, trap with xmu=0.40 and the 0.1 pC charge tolerance, 2026-12-24):

========================================  ========  ========  ========
Figure                                    Typical   Slow      Fast
========================================  ========  ========  ========
Differential output with 1 mV in (mV)     0.873     0.905     0.862
Corner, fitted step (kHz)                 252.7     253.6     251.7
Pole Q                                    0.720     0.727     0.708
Wake-up from enable (us)                  2.25      3.75      5.5
Locked duty cycle                         0.558     0.662     0.458
========================================  ========  ========  ========

The six mismatch samples that finished read 250.4 to 252.9 kHz, with offsets of -10.9 to 7.5 mV,
and the standby variant woke in 1.75 us. With the 1 mV input the differential output is back near
1 mV, against 18.5 and 26.0 mV on the first drawn core, so the mirror meets loop_sign.

The first mirrored drawing failed the kit's DRC in three places near the centre line. The M4
collector of a trim bit with a single row was a 0.3 um square under the minimum area, so such a bit
got no collector. The two inner dummy strips of the Csc arrays faced each other at 0.4 um,
under the 0.6 um that Metal5 lines wider than 5 um need. The top plate tab of the last trim column
came closer than 1.64 um to the inner strip's TopMetal1. The inner strip then started
2.6 um beyond the fixed cells, and the centre line lay 10.1 um beyond them.

Layout rules outside the deck
-----------------------------
The kit's DRC deck, as the sign-off runs it, reports no M5.f pair for two 13 um Metal5 plates
0.3 um apart over a 13 um run, and no TV1.c for a TopVia1 with no Metal5 under it (``signoff run
signoff/ellwake_core.toml --only drc`` on the core of f5fc0bc, 2026-12-26, which held 70 and 2 of
them). The rows of each integrating capacitor array therefore sit 0.6 um apart in Metal5, and the
Metal5 pad of each Csc dummy strip's top via runs from the strip out past the via.
``layout/rules.py`` checks the two rules on every metal and via they apply to (M1.f to M5.f, V1.c
to V4.c, TV1.c and TV1.d), and ``make test`` runs it on the core drawn from ``layout/core.py`` and
on two planted faults, which fail it at the 70 row gaps and the 2 vias. In the core's extraction
the wider rows take the coupling of out1p to out2p, and of out1n to out2n, from 157.2 to 128.3 fF,
and the core grows from 43,393 to 43,495 um2 (``signoff run signoff/ellwake_core.toml``,
2026-12-26).

Stops on the mirrored core
--------------------------
The whole-circuit decks that finished every run on the first drawn core stopped on the mirrored
one with 'timestep too small'. Under trap with xmu=0.45 and a 0.1 pC charge tolerance, the typical
filter run stopped at 11.66 us with four fixed trim-size cells, and with two of them made spares the
typical and slow runs stopped at 1.34 and 4.80 us, while fast finished (``signoff sim``,
2026-12-23 and 24). Rerun to just past each stop, xmu=0.40, xmu=0.35 and gear all passed the
typical stop, and xmu=0.40 and 0.35 the slow one. With xmu=0.40 the whole set of filter runs (three
corners and eight mismatch samples) and the standby run were then made (``signoff sim``,
2026-12-24): nine filter runs and the standby run finished, and mismatch samples 1 and 8 stopped at
3.41 and 4.72 us. The trim_ends runs of that set were stopped by hand unfinished, to free the
machine for the CI run.

The accepted points before sample 1's stop, kept from an interactive run, show the reset pulse's
third delay cell switching within single steps of 0.45 to 0.86 ns. Its output fell from 1.1996 to
0.024 V in one step and then read -0.0095 and 0.0068 V, and an inner node went 1.03, 1.26 and
1.16 V, the alternating signs of trapezoidal ringing, while the clock gate's nodes rang by about
1 mV. The 0.1 pC charge tolerance had switched off the truncation-error control on such
femtofarad nodes, so each logic edge was crossed in one step and Newton had to converge across a
whole swing. With the default tolerance, and also with the maximum step cut to 0.5 ns, both
samples ran past their stops (to 3.5 and 4.9 us), at about 40% more time points (9,121 against
about 6,700 to 3.5 us). In the clean-clone CI run of the mirrored core with the default tolerance
and xmu=0.40 (2026-12-24, stopped by hand after 18 min), the filter runs at slow and fast and
mismatch sample 4 stopped at 3.07, 7.20 and 7.97 us, so the default tolerance does not remove
the stops. The 0.5 ns step was not run on the whole set.

On the first drawn core the same decks with xmu=0.45 and the 0.1 pC tolerance finished all 14
whole-circuit runs in two CI runs (commits 5ec7eb9 and e063295), and on the mirrored core they
stopped in 3 of 4 runs. The two extractions hold the same devices in nearly the same numbers (280
against 272 rppd segments, 1,643 against 1,751 capacitors, no net without a DC path in either).

On the core of a697f4b, whose capacitor rows sit 0.6 um apart, the deck of mismatch sample 7, with
the controller through d_cosim and steps of at most 0.5 ns, stopped with 'timestep too small' at
12.346 us after 2,771 s of CPU, while the same deck on the extraction of f5fc0bc finished in
3,208 s for 59,037 time points (the two run side by side, 2026-12-26). Each sample's draws differ
with the extraction (sample 1's offset read -2.611 against -3.9 mV). Without the controller's
bridges, the deck of sample 7 on the extraction of f5fc0bc stopped at 2.06 us, ngspice naming vcm.
Copies run to 2.4 us (outside the benches, eight at a time, 2026-12-26) stopped at the same point
with itl4=10, itl4=30 and gmin=1e-11, and ran past it with xmu=0.40, with the default charge
tolerance, with gear, and with steps of at most 0.45 ns. Every whole-circuit run now takes steps of
at most 0.35 ns, as the trim ends have since the mirrored core. In the CI run of 4648d36, on the
core with joined fingers and with the 1 us supply ramp, mismatch sample 2 still stopped, at
10.690 us, ngspice naming vcm again. A run that stops is therefore made once more with gear at the
same steps, which does not ring. The power-down deck on the core with joined fingers stopped at
slow with damped trap at 1 ns steps (1.006 us), and with gear at reltol=1e-3 at fast (0.266 us);
with gear at reltol=1e-4, its setting before 2026-12-24, it finished at all three corners and read
0.0156, 0.00257 and 0.541 uA (decks of the CI run of 4648d36 run outside the benches,
2026-12-26), so it runs gear with reltol=1e-4 again. Gear alone does not prevent the stops.

Every stop read since falls at phi's falling edge, where the ramp crosses the detector's threshold
2 to 3 ns after the bench clock rises at typical and the detector's slow output runs into the
non-overlap gates, which the drivers' feedback makes a latch. Sample 1's stop at 3.41 us, rerun
from its deck with every node kept (2026-12-24), shows phase falling from 1.09 to 0.89 V in the
last accepted step of 0.86 ns; sample 2's later stop fell 2.2 ns after a clock rise. In each stop
the step is cut to 1.25e-21 s, ngspice names vcm, every node of the last iterate is NaN and the
rppd models warn that their voltage limit is passed. The part of ngspice's transient loop read
(dctran.c in an older public copy of its source, not the ngspice 45 that runs here) divides the
step by eight after a failed Newton solve and shows no step that sets the node voltages back, and
the kit's PSP and r3_cmc sources hold no $limit, so one iterate that turns NaN could fail every
retry; that reading fits the stops but is not proven. The
larger the step across such an edge, the further Newton starts from its solution. Why the
mirrored netlist meets such an iterate more often than the first one is not found.

The reset pulse was taken from an RC delay again (13 kOhm of rppd, a 0.1 pF cap_cmim and two NAND
gates in place of the three delay cells; pulses of 1.28, 1.90 and 0.97 ns at typical, slow and
fast). Mismatch samples 1 and 2 still stopped, at 14.25 and 10.94 us, and the trim_ends run at fast
failed its settling check at code 0 as in the first trial (Solver and clock-path trials), so the
delay cells stay. Rerun to 11.1 us with steps of at most 0.5 ns, sample 2 passed its stop. The
whole-circuit decks then took steps of at most 0.5 ns, keeping xmu=0.45 and the 0.1 pC tolerance.
With them the eleven filter runs, the standby run and both trim_ends runs on the mirrored core ran
to their ends (``signoff run``, 2026-12-24), at about 87 time points in each 32 MHz period against
62, and 1,037 to 1,306 s of CPU for a filter run against 854 to 1,004 s in the CI run of e063295.
But the fast trim_ends run failed its own settling check at code 0 (spread 3.7% over the last
2 us): at 16.24 us one period's steps fell to 0.06 to 0.16 ns at phi's fall, and from then on
phi's high time read 11.34 ns instead of 11.75 ns, with the step pattern of each period changed,
until the master loop pulled d back over about 1 us. That is trap placing a logic edge one step
off, which the 0.1 pC tolerance lets it do. Copies of that deck were run outside the benches
(2026-12-24): with ngspice's default charge tolerance at 0.5 ns the run stopped at 2.37 us, and
with steps of at most 0.35 ns it finished with spreads of 0.29, 1.02 and 0.45% at codes 16, 0 and
31 and read 18.24% below and 17.81% above code 16 (2,367 s of CPU with five other runs on the
machine). The trim_ends variant now takes steps of at most 0.35 ns, and the filter and standby
runs 0.5 ns. In the clean-clone CI run of commit 6b1c47f (2026-12-24) all 14 whole-circuit runs
and the three power-down runs finished, and trim_ends read 19.52% and 15.80% at slow and 18.29%
and 17.87% at fast, with spreads of 0.20% and 0.40% at code 16.

Trap ringing and damped integration
-----------------------------------
With the new master drive, the non-overlap from the drivers, the charge tolerance and the step at
8 us, four of eleven filter runs stopped early (slow at 0.614 us, samples 2, 5 and 6 at 1.22, 3.38
and 3.47 us; ``signoff sim``, 2026-12-23, trap at 1 ns, schematic core). The accepted points before
the slow stop, saved from an interactive run, show plain trapezoidal ringing: phase, phase_n, phib,
reset, clkg and run change sign from one time point to the next (phase 1.0836, 1.0777, 1.0853 V;
reset +34, -32, +34 mV), while the ramp crosses the detector's threshold. Trap does not damp a mode
much faster than its step, and every kit MOS has an inner gate node behind its gate resistance and
every cap_cmim an inner node behind 55 mOhm, so such modes are everywhere. With ``set ngdebug``
the stopped iterate is NaN on every node, as before.

Each of the four stops was rerun to just past its instant with one option changed (decks outside
the benches, not committed):

=============================  ===================================================
Option                         Result at the four stops
=============================  ===================================================
KLU in place of Sparse 1.3     slow stopped at the same instant; samples 2, 5, 6 passed
pivrel=0.1                     slow and sample 6 stopped at the same instants; 2, 5 passed
xmu=0.40                       slow, 2 and 5 passed; sample 6 stopped earlier, at 1.132 us,
                               on a falling edge of clk_ref, with the ringing damped
xmu=0.45                       all four passed
=============================  ===================================================

xmu below 0.5 mixes backward Euler into the trapezoidal rule, so a mode far faster than the step
decays from one point to the next instead of ringing on. On the filter's own 250 kHz poles the
added damping is of the order of (0.5 - xmu) times the pole frequency times the step, about 1e-4,
far below the Q row's resolution. The whole-circuit benches now run trap with
xmu=0.45. That the NaN comes from a device model evaluated on a ringing iterate is a reading of
these runs, not a proof: the stop under xmu=0.40 shows that damping alone does not remove every
stop. With xmu=0.45 and the drawn core, every whole-circuit transient of the sign-off finished: the
eleven filter runs, the standby variant and the trim_ends runs at slow and fast (``signoff sim``,
2026-12-23). A first reduction of the extraction (Extracted core in the whole circuit) stopped the
trim_ends run at slow at 14.41 us, so a netlist change can still bring a stop back.

The generator's own bench ran gear with 0.5 ns steps. Once the non-overlap fed back from the
drivers, its typical run stopped at 2.52 us. It now runs trap with xmu=0.45 at 0.5 ns and reads
the lowest and highest duty cycle with edges at 0.188 and 0.937, 0.279 and 0.901, and 0.149 and
0.993 at typical, slow and fast, where gear read 0.288 and 0.907 at slow and 0.153 and 0.984 at
fast (``signoff sim``, 2026-12-23). At the five crossings it reads 0.182 to 0.216 and 0.916 to
0.964.

Opamp GBW read past the one-pole slope
--------------------------------------
The first block fit took each opamp's GBW where its open-loop gain crossed 1. The Miller
feedforward through Cc and Rz flattens the gain near 0.7 above 30 MHz, so the crossing read 29.4 MHz
for integrator 1 at typical and 235 MHz for the master, whose output carries no load capacitor,
against 21 MHz on the one-pole slope (gain times frequency is 21.1 MHz from 1 kHz to 10 MHz). The
fit now takes ten times the frequency where the gain falls through 10. The same first fit swept the
closed-loop DC transfer out to 0.8 V of differential output, where the opamp clips, and the odd
polynomial then read a k3 of -23 /V2 and a THD of -51 dBc. The sweep now stops near 0.6 V.

Model Q below the transistors
-----------------------------
With the block parameters of each corner the model locks d within 1% of the transistors (0.5563,
0.6667 and 0.4601 against 0.556, 0.661 and 0.459), and at slow its fitted f0 equals theirs
(246.85 kHz against 246.8 kHz from their corner and Q). Its Q is 0.010 to 0.017 lower (0.703, 0.711
and 0.697 against 0.720, 0.727 and 0.712), and so its corner reads 0.7% to 2.1% low. These were
tried on the fast corner's parameters and are not the cause: four times the substeps moved Q by
0.0004, and opamp gains fitted to Re(1/A) at 250 kHz, which the non-dominant poles lower by 16%,
moved it by 0.0002. A one-pole opamp of lower GBW raises Q but lowers f0 with it (22 MHz gave f0
249.8 kHz and Q 0.704 at fast, against 253.1 kHz and 0.697), so the transistors carry a phase lag
that the one-pole opamps at the fitted GBW do not have.

The opamp deck shows that lag at fast. Integrator 1's gain follows the one-pole fit within 0.5% from
100 kHz to 6 MHz, but its phase falls behind by 2.3 degrees per MHz over that range (0.95 degrees at
398 kHz, 3.6 at 1.58 MHz, 14 at 6.3 MHz), which is a delay of about 6.4 ns. A first-order all-pass
of that delay on each integrator's input, tried in a copy of the model, raised Q from 0.697 to 0.703
and moved the corner from 249.43 to 249.86 kHz, about 40% of the gap. A 10 ns all-pass lowered Q
again (0.694), because an all-pass passes a switched current step inverted at first, which the
opamp does not. The model keeps one-pole opamps, and the lag stays a listed difference.

Controller in the whole-circuit runs
------------------------------------
With the controller in the deck through d_cosim and the mid code, the fast filter run stopped with
'timestep too small' at 9.187 us, 0.69 us after the input step (``signoff sim``, 2026-12-24). The
same deck at the code of the trim search, 15, ran to its end at typical, slow and fast, and read a
ready 5.884 us after enable at each corner. The stop is one more case of the fragility listed as
detector_decision, not a fault of the controller, whose only analog parts are its input bridges
and one kit buffer. The typical run with the controller took 1,308 s of CPU against 998 to 1,104 s
for the filter runs of the CI run of 6b1c47f. Copies of the typical deck cut at 2.5 us and run
outside the benches, two at a time (2026-12-24), traced the cost to ngspice's event-driven code models: with the
controller the transient took 220 s for 10,955 time points (1,682 rejected), without it 139 s for
7,358 (521 rejected), and one adc_bridge alone on a static node (vdd), with no d_cosim, cost the
same as the whole controller (10,954 points, 208 s). The extra points fall at the 32 MHz clock
edges, not at the reference edges that the controller counts, and a 1 ns bridge delay in place of
1 ps changed nothing. The synthesised controller as kit cells (22 cells, six flops) would avoid the
event-driven models at the price of its own devices, and was not tried.

No whole-circuit deck now holds an event-driven model. The wake and standby variants record the
top's refg and run, and ``benches/ctrl.tcl`` runs ellwake_ctrl in Icarus on that record after
ngspice, each net read at half the supply as the bridges did. The controller loads neither net, so
the filter's own waveforms are those of a deck without it; ready is the flop's output, without the
kit buffer's delay of some tens of picoseconds. Without the bridges the steps grow faster after each
clock edge, and the deck of mismatch sample 7 stopped at 0.5 ns steps (Stops on the mirrored core),
so the wake and standby runs take the 0.35 ns steps of the trim ends.

Trim search on the model
------------------------
The trim search runs the model at 1.2 V and 27 C with the block parameters of each process corner
(a copy of the run's header with the mismatch library dropped). It picked code 15 at typical, slow
and fast, with -3.048, -3.056 and -3.022 dB at 250 kHz (``signoff sim``, 2026-12-24), because the
master loop takes out the resistors' spread and Csc tracks C1 and C2. At code 15 the transistors'
fitted corner read 249.2, 250.0 and 248.5 kHz, against 252.4, 253.5 and 251.1 kHz at code 16 in
the CI run of 6b1c47f, and the model's fitted step read 1.35%, 1.92% and 0.75% below them.

The model's own -3 dB point from the tone runs and its corner from the fitted step differ by about
1.3%: at typical and code 15 the step fit gives f0 247.42 kHz and Q 0.703, whose second-order
response is -3.16 dB at 250 kHz, while the tones read -3.05 dB. The search follows the
specification and uses the tones. The difference was not traced further.
