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
