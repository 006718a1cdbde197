Design failures
===============

Each failure met while the design was built, with its cause and the fix now in place.

Comparator hysteresis
   With the NAND SR latch driven straight from the StrongARM outputs, the trip point
   moved to +3.5 mV after a run of S = 0 decisions. The input load of a NAND gate depends
   on the bit it stores, so the two StrongARM outputs were loaded unequally. Each output
   now drives one inverter before the latch, and the hysteresis is 0.1 mV.

Comparator offset from the cross-coupled pair
   The first cross-coupled pair of 4u/0.13u gave 2.1 mV rms offset against 1.2 mV from the
   input pair alone. It is now 8u/0.4u (NMOS) and 4u/0.3u (PMOS), which gave 1.6 mV rms
   over 8 samples.

Comparator latch left metastable
   The operating point leaves the SR latch between its states (S = SB = 1.05 V, 69 uA).
   The comparator bench spends its first cycle on a large input and averages the supply
   current from the second cycle on.

Bench parameters in control blocks
   ``tran 50p {tstop}`` inside a ``.control`` block stops ngspice with "TSTOP is invalid",
   because braces are not evaluated there. The benches give ``.tran`` as a dot line and
   call ``run``.

Coarse output of every bench at 50 ps steps
   A TSTEP of 50 ps also caps the largest step at 50 ps, which made the stage bench take
   twice as long. The stage bench runs at 500 ps, whose slope agreed with 50 ps within
   0.001.
