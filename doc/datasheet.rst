Gulmap datasheet
================

Gulmap is a true random bit source for a microcontroller's crypto accelerator. It gives
two bits per cycle of a 25 MHz clock (50 Mb/s) from two chaotic cores, each a loop of two
flip-around residue stages that iterate the tent map

.. math:: y = (1 + a)\,s\,x - a\,V_{REF}, \qquad s = \mathrm{sign}(x), \qquad a = C_S / C_F = 24/25

so the slope is g = 1.96 and the full scale FS = a VREF = 300 mV differential. The
comparator of each stage takes the sign bit s, which selects the reference that the
sampling capacitor Cs meets and swaps the stage's output after the OTA, so the OTA's
autozeroed offset cancels on both branches. Each core's bits leave as RAW_A and RAW_B for
the health tests, and their XOR leaves as RND.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Condition
     - Use
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
     - every block
   * - CLK
     - input
     - 25 MHz, 50 % duty, 100 ps edges
     - high is the sampling phase of stage 1
   * - RST_N
     - input
     - low for at least 8 cycles
     - asynchronous assertion, release synchronised in each core
   * - IBIAS
     - input
     - 10 uA into the pin
     - sinks through a diode-connected NMOS
   * - VREFP, VREFN
     - input
     - 0.75625 V and 0.44375 V
     - references, decoupled on chip by 9.6 pF each
   * - VCM
     - input
     - 0.6 V
     - common mode of every OTA, decoupled on chip by 9.6 pF
   * - RND0, RND1
     - output
     - one kit flip-flop input
     - RND0 = S1A xor S1B, RND1 = S2A xor S2B (the older bit)
   * - RAWA0, RAWA1, RAWB0, RAWB1
     - output
     - one kit flip-flop input
     - each core's decisions for the health tests

Every output changes after the rising edge of CLK and is read on the next rising edge.
Read no bit before the health tests assert READY, because a reset restarts the same orbit
in each core.

Timing
------

The clock generator of each core derives its phases from CLK through two long-channel
delay stages. The phases lag CLK by about 2.7 ns at typical. Between the fall of one
sampling phase and the rise of the other there is a nonoverlap gap of about 1.5 ns, and
each early phase falls about 1 ns before its sampling phase. When the early phase falls,
the stage's top plates open and its comparator fires, so the decision and the switch
enables have the 1 ns lead and the 1.5 ns gap (about 2.5 ns) before the amplify phase
begins.

Results
-------

The figures of every row, with the runs that made them, are in the results table of the
README. All come from the transistor-level schematic with estimated wire loads.

Design notes
------------

* The OTA is an NMOS-input folded cascode with cascoded input pair, 32u/0.5u input
  devices at about 120 uA each and about 370 uA in all. Its common-mode feedback has two
  pairs of refresh capacitors, so it regulates in both phases.
* The comparator is an NMOS-input StrongARM with 30 um\ :sup:`2` input devices per side, a NAND SR
  latch and a DONE output that rises only once one output has fallen and S or SB is driven.
* The two cores leave reset from 0.300 FS and 0.220 FS, taken from a 26-unit rppd ladder
  between VCM and VREFP.
* The gm/ID curves behind the device sizes are in ``doc/gmid.png`` (``make gmid``), and the
  headroom at the slow corner is in ``doc/headroom.rst``.

.. image:: gmid.png
   :width: 600
