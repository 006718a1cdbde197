Gulmap datasheet
================

Gulmap is a true random bit source for a microcontroller's crypto accelerator. It gives
two bits per cycle of a 25 MHz clock (50 Mb/s) from two chaotic cores, each a loop of two
flip-around residue stages that iterate the tent map

.. math:: y = (1 + a)\,s\,x - a\,V_{REF}, \qquad s = \mathrm{sign}(x), \qquad a = C_S / C_F = 0.967

so the slope is g = 1.967 and the full scale FS = a VREF = 302 mV differential. The array
holds 24 sampling and 25 feedback units; each sampling unit is drawn 0.7 % wider than
24/25 asks, which centres the drawn stage's slope in its window. The
comparator of each stage takes the sign bit s, which selects the reference that the
sampling capacitor Cs meets and swaps the stage's output after the OTA, so the OTA's
autozeroed offset cancels on both branches. Each core's bits leave as RAW_A and RAW_B for
the health tests, and their XOR leaves as RND.

The health-test logic ``gulmap_health`` is synthesisable SystemVerilog that you place in
the digital part of your design beside the macro. It watches each core's raw bits with the
repetition-count and adaptive-proportion tests of SP 800-90B (Recommendation for the
Entropy Sources Used for Random Bit Generation, section 4.4) and asserts READY once the
start-up test has passed. A real-number SystemVerilog model of the cores
(``model/gulmap_core.sv``) carries the figures of the transistor stages into the runs that
transistors are too slow for: FIPS 140-2 on 100 blocks and the min-entropy.

Ports
-----

.. list-table:: Analog macro ``gulmap``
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
     - each core's decisions for the health tests (RAWx1 the older)

.. list-table:: Health-test logic ``gulmap_health``
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - CLK
     - input
     - the macro's CLK
   * - RST_N
     - input
     - asserted asynchronously, released synchronously with CLK
   * - RAW_A[1:0], RAW_B[1:0]
     - input
     - the macro's RAWA1, RAWA0 and RAWB1, RAWB0
   * - READY
     - output
     - high while the start-up test or the last retest has passed and no alarm is up
   * - ALARM_A, ALARM_B
     - output
     - a test of that core has failed; held until reset if its retest fails

Every output of both parts is registered on the rising edge of CLK.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 25 MHz, 50 % duty
   * - Bias current
     - 10 uA from a source of 1 Mohm and 100 fF
   * - References
     - VREFP - VREFN = 312.5 mV, VCM = 0.6 V, each through 100 ohm at most

At 85 C with a 1.14 V supply the slope falls below 1.94 on both branches of every stage,
in the whole circuit too, so the macro does not meet its specification there.

The corners of the results are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, passives at
worst speed) and ff_hot (ff, 1.26 V, 85 C, passives at best speed).

Timing
------

The clock generator of each core derives its phases from CLK through two long-channel
delay stages. The phases lag CLK by about 2.7 ns at typical. Between the fall of one
sampling phase and the rise of the other there is a nonoverlap gap of about 1.5 ns, and
each early phase falls about 1 ns before its sampling phase. When the early phase falls,
the stage's top plates open and its comparator fires, so the decision and the switch
enables have the 1 ns lead and the 1.5 ns gap (about 2.5 ns) before the amplify phase
begins.

The macro's outputs change after the rising edge of CLK and are read on the next one. The
health-test logic reads RAW_A and RAW_B on the same edge. READY rises 512 cycles (1,024
samples a core) after RST_N is released, when the start-up test has passed.

Using the bits
--------------

Read no bit of RND before READY is high. A reset restarts the same orbit in each core, so
the first bits after a release repeat from one reset to the next, and the start-up test
covers them.

Each core's stream is tested two samples a cycle, the older first, by a repetition-count
test and an adaptive-proportion test with a window of 1,024 samples. Each stage's own bits
are also tested, one sample a cycle, by a repetition-count test with the core's cutoff,
which catches a core that holds 10 or 01 in every cycle. The proportion test counts the
window's ones and alarms when either value reaches its cutoff, so that a biased core is
caught in whichever window follows, whatever value the window starts with. When a test
fails, the core's ALARM rises, READY drops and both cores' tests start again as a new
start-up test. If it passes, the alarm clears and READY rises again. If it fails, the
alarm stays up until reset, as it will for a stalled or escaped core.

The cutoffs are written by ``scripts/health_cutoffs.py`` into ``rtl/health_cutoffs.svh``
from the min-entropy of each core's raw stream (``make health_cutoffs``), at a false-alarm
rate of 2^-20 a sample.

.. list-table:: Health-test cutoffs
   :header-rows: 1

   * - Core
     - Min-entropy of the raw stream (model, tt)
     - Repetition count
     - Proportion count (of 1,024)
   * - A
     - 0.600 bit a sample
     - 35
     - 747
   * - B
     - 0.594 bit a sample
     - 35
     - 750

The rate of 2^-20 is per sample. A source that only just met the claimed entropy would
alarm about 10 times a second on each core's repetition count and fail a retest about once
in 8 minutes. The model's streams sit well above the claim: a run of 35 equal bits comes
about once every 10 minutes for each core, and the health bench saw no alarm in 2^22
samples a core at any corner, against 16 that the claimed entropy would give.

Results
-------

The figures of the transistor rows, with the runs that made them, are in the results table
of the README. The model and logic rows were run bench by bench with ``signoff sim`` on the
tree that holds this file, and their figures are below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 14

   * - Row (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Model slope against a transistor core (``model``)
     - at most 1 %
     - 0.049 %
     - 0.228 %
     - 0.101 %
     - model and extracted stage
   * - FIPS 140-2 blocks passed without mismatch (``model``)
     - at least 98 of 100
     - 100
     - 100
     - 100
     - model
   * - FIPS 140-2 blocks passed, mismatch samples (``fips``)
     - at least 98 of 100
     - 99 to 100
     - 98 to 100
     - 98 to 100
     - model
   * - Min-entropy of RND, raw A, raw B, stretch (``entropy``)
     - at least 0.95 bit (RND)
     - 0.810, 0.599, 0.596
     -
     -
     - model
   * - Health bench failures, unknown outputs after reset (``health``)
     - 0, 0
     - 0, 0
     -
     -
     - logic
   * - Setup slack, hold slack, violations (``flow``)
     - at least 0 ns, 0 ns, 0
     - 33.54 ns, 0.125 ns, 0
     -
     -
     - logic, routed

The model rows come from ``signoff sim signoff/gulmap.toml model --corner
tt,ss_cold,ff_hot``, the FIPS samples from ``signoff sim signoff/gulmap.toml fips --corner
tt,ss_cold,ff_hot --samples 30`` (all 90 samples ran, and one of them stopped once and ran
again at the tighter reltol), the min-entropy from ``signoff sim signoff/gulmap.toml
entropy --corner tt``, and the health and flow figures from ``signoff sim
signoff/gulmap.toml health`` and ``flow``. The health-test cutoffs above were set from the
entropy of an earlier run of ``make health_cutoffs`` (0.600 and 0.594 bit), which the
figures here differ from by less than 0.005 bit.

The stretch rows are printed and gate nothing. The min-entropy comes from the non-IID
estimators of SP 800-90B, section 6.3, which read about 0.83 on ideal independent fair
bits of the same length, so a binary source reaches 0.95 only on the IID track, which is
not built. The misses and the open cases are listed in ``signoff/pending``; the runs too
long for CI are in the verification runs (``doc/verification.rst``).

Model
-----

The model of a core (``model/gulmap_core.sv``) holds, for each stage, its trip point, the
slope and output offset of each branch and the noise at its output and at its comparator.
Each stage decides as its clock edge comes, with its comparator's noise added to the input,
and takes the branch that the decision chose:

.. math:: y = g_{+}x - FS + e_{+} \quad (x + n_c > x_t), \qquad y = -g_{-}x - FS + e_{-} \quad \text{otherwise}

plus the output noise n_a. Noise is drawn from a seeded xorshift generator through
Box-Muller, so a run repeats. An orbit that leaves twice the full scale has escaped and is
held there, as the OTA holds it. The model runs in Icarus and, built once by Verilator
(``make model``), 1,000,000 cycles of two cores in about 1.5 s.

The figures come from simulations at the same corner in each run of the model, fips and
entropy benches. Four stages with their loads (the next stage's sampling switches and
capacitors) are driven from sources through 1 kohm and all sample on PH1
(``benches/stage_figures.sp``): five decisions halve the interval around the trip point
from 8 mV either way once the stage has started, one point lies 3 mV past it on the other
branch and two far points at 270 mV give the slopes. The noise comes from the ``.noise`` runs of the noise bench, and is
an estimate, because ngspice has no periodic noise analysis and its devices are silent in
transient. The model bench compares the slope fitted to the model's orbit with the slope
fitted to a transistor core's orbit over 13 cycles at the same corner, and runs 100 FIPS
blocks of the model's output at that corner's figures. Note that the trip point measured
from a source differs from the one that the breakpoint bench measures behind a real stage,
and that the comparator then leans toward its last decisions by up to about 1.5 mV, so the
model's trip points are known to about 1 mV.

Health-test logic
-----------------

``gulmap_health`` maps to 767 cells of the kit's standard-cell library after synthesis in the stock
OpenROAD flow (``make flow``) and closes at 25 MHz with a 5 %
derate at the slow and fast corners. Its self-checking bench (``make health``) runs it
beside the model cores at each corner's figures, and a reset test in Icarus checks that no
output is unknown from reset on. In the whole-circuit bench the logic runs in Icarus on the
bits that the transistor circuit gave in each cycle, after the run; ``make whole_cosim``
runs it through ngspice's d_cosim during the run instead, at twice the simulation time, and
its flags agreed with the replay in every cycle.

Main curves
-----------

The curves are drawn by ``make plots`` (``scripts/plots.py``) from a sign-off run and a
schematic run of the stage bench. Those below come from the CI run of the tree before the
model was added and from ``signoff sim signoff/gulmap.toml stage --corner
tt,ss_cold,ff_hot --schematic``; the loop gain comes from ``signoff sim`` runs of the loop
bench at each corner, which now writes its loop gains. The FIPS and entropy plot comes from
the fips and entropy runs named under Results.

.. image:: stage_transfer.png
   :width: 600

Transfer of the residue stage at each corner for the stage bench's six stepped inputs,
extracted (filled) and schematic (open), against the ideal map.

.. image:: return_map.png
   :width: 400

Return map of both cores from the whole-circuit run at tt, extracted stage.

.. image:: ota_loop_gain.png
   :width: 600

Loop gain of the OTA in the amplify phase at each corner, differential and common mode,
extracted.

.. image:: fips_entropy.png
   :width: 600

FIPS 140-2 blocks passed in each mismatch sample against the sample's escape margin, and
the min-entropy of the model's output and of each core's raw stream at tt.

Design notes
------------

* The OTA is an NMOS-input folded cascode with cascoded input pair, 32u/0.5u input
  devices at about 120 uA each and about 370 uA in all. Its core (``ota``) is a block of its
  own beside its switched network (``ota_network``): the common-mode feedback with two
  pairs of refresh capacitors, so it regulates in both phases, the autozero switches and
  the compensation that holds only while the stage samples. The loop bench breaks every
  loop between the two.
* The comparator is an NMOS-input StrongARM with 8 instances of 15u/0.5u per side in its
  input pair, which took its input-referred noise from 121 to 89 uV, a NAND SR latch and a
  DONE output that rises only once one output has fallen and S or SB is driven.
* The output swap switches are 8u (NMOS) and 16u (PMOS), twice the first width, because
  their on-resistance took the drawn stage's slope down.
* The two cores leave reset from 0.318 FS and 0.219 FS, taken at 16/26 and 11/26 of a
  26-unit rppd ladder.
* The gm/ID curves behind the device sizes are in ``doc/gmid.png`` (``make gmid``), and the
  headroom at the slow corner is in ``doc/headroom.rst``.
* At 85 C and 1.14 V the stage's slope falls below its window on both branches, because the
  outputs start the amplify phase from a high common mode; this and the other open cases
  are in ``signoff/pending``.

Layout
------

One residue stage is drawn by ``layout/residue_stage.py`` with the kit's PCells and standard
cells, 100.4 um by 233.0 um: the OTA and its switched network above the capacitor array
(24 sampling and 25 feedback units a side in common centroid, in a ring of 46 dummies),
the switches and the comparator below it, each differential half the mirror of the other.
The picture is made from the GDS by ``make picture``.

.. image:: residue_stage.png
   :width: 200

.. image:: gmid.png
   :width: 600
