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
and the default transient operating point stopped on 'timestep too small'. Each bench now reaches
its operating point by a 5 us supply ramp (``optran`` with a ramp time). A second analysis after
``optran 1 ...`` silently started from all nodes at zero, so every bench uses ``optran 0 ...``,
which repeats the ramp. A 1 GH bench inductor cannot build up its DC current within the ramp, so
the released case of the stability bench bridges the master's capacitors with 20 mH. The stability
bench ramps once per case and passes the result on as nodesets. Newton converges from them in the
on case, while in the released case each AC analysis falls back to its own ramp. The ramp needs
1 ns steps at the fast corner. In the off-phase a 20 mH bridge
around each integrator closes a second integrating loop that oscillates, so the off-phase case is
not measured yet and stands in ``signoff/pending``.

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
makes about 115 time points per 32 MHz period. The bench now runs at reltol 1e-3 with 2 ns steps,
and takes 18.5 us: 12 us to wake up and 6 us to fit the step. KLU saved about 15% but left a
singular matrix at an rppd internal node in one mismatch sample, so the bench keeps the default
solver. One filter run at typical took 1219 s of CPU for its 18.5 us (ngspice 45, one thread,
2026-12-22, with KLU and 10 ns ramp steps), so the eleven filter runs of a sign-off dominate CI,
which takes over the 30 minutes it aims at.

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

Transients stop in run mode
---------------------------
Some whole-circuit transients stop with 'timestep too small' and ngspice names vcm: mismatch sample 7
at 8.5 us, the standby variant 0.9 us after en rises, and the trim_ends variant at the fast corner
2.4 us after the code steps to 0. The same runs log rppd warnings that a terminal exceeds the
model's vmax. The cause is not found yet, and the rows these runs feed stand in
``signoff/pending``.

Duty-cycle windows stalled on a rounded boundary
------------------------------------------------
At the slow corner the trim_ends bench ran past its time-out in Tcl after ngspice had finished. A
sample that fell on a window boundary, where (t - start)/period rounded just below an integer,
gave a zero-length piece and the loop never advanced. The window index now steps on past such a
boundary (tcltest duty-boundary). The same variant also iterated over its code names one word at a
time, which is fixed.
