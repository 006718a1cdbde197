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

Clock bench operating point at ss_cold
   Gmin stepping, source stepping and the transient operating point all failed, because the
   output flip-flops, which have no reset, have no unique DC solution. Every bench with
   flip-flops now ramps the supply from zero in 2 ns.

Phase-to-complement skew
   The first clock generator made each complement with an inv_1 behind a NOR gate and
   reached 78 ps of skew at ss_cold. Each phase and its complement now come from one node
   and its inv_4 inverse, each into a sized inverter, which gives 19 to 31 ps.

Clock generator too costly to simulate
   The first clock generator used 14 kit delay cells and ten buf_4 drivers, 252 transistors
   for each core, a fifth of the whole-circuit run. It now decodes its phases from CLK and
   two long-channel delay stages, 116 transistors.

Bias mirror error
   A plain mirror with L = 2 um was 8 % high at typical, because its input diode sat at
   0.31 V and its outputs at 0.6 V. The self-cascode mirror keeps each output within 1 %
   from 0.5 to 0.74 V.

OTA feedback factor
   With 1 um input devices, their 200 fF of gate capacitance cut the feedback factor to 0.22
   and the time constant to 3.6 ns. The input devices are 32u/0.5u with cascodes on the pair,
   which keeps A0 near 60 dB.

OTA stability in the autozero phase
   In unity gain the sampling capacitors sit behind the driving switch, so the OTA carried
   little load and crossed near 400 MHz with about 20 degrees of margin at ss_cold. Two
   0.12 pF capacitors across the outputs, connected only while the stage samples, give
   70 degrees.

OTA common mode during autozero
   The common-mode feedback first refreshed only while its stage sampled, and its control
   node was held by two 12 fF sense capacitors against a 0.5 pF gate. In the residue stage
   the output and input common mode sat at 0.8 V while sampling and the OTA input common
   mode reached 0.89 V in the amplify phase. A second pair of refresh capacitors now
   regulates in the sampling phase too, which holds the output common mode within 30 mV of
   VCM at typical.

Stage figures read on the sampling edge
   The stage bench first read each sample at the 50 % point of the early phase's fall. By
   then the edge and the comparator clocked on it had already moved the input by 0.6 % of
   x and the output by a few millivolts, and the slope read 1.935 at typical. Samples are
   now read 0.3 ns before the edge starts, as the settled voltages that the orbit
   iterates, which gives 1.958.

Timestep too small at CLK in the whole-circuit run
   At tt the whole-circuit run stopped at 842 ns with "timestep too small" on the CLK node,
   which drives two clock generators and the output logic through 50 ohm, and a mismatch
   sample stopped the same way at 1.5 us with 50 fF at CLK. The bench now gives CLK a
   200 fF pad capacitance and runs with abstol = 1e-11 and vntol = 1e-5. Each change alone
   carried the failing sample past 1.6 us. Once the OTA's bias row had its own substrate
   tie, the run at ff_hot stopped the same way 440 ns in, also at reltol 5e-4 and with
   maxord 2. The bench now also puts 1 Tohm from every node to ground (rshunt), which
   carries that run to its end with an orbit slope of 1.9513, against 1.9515 for the stage
   without the tie and without rshunt (``signoff sim signoff/gulmap.toml whole --corner
   ff_hot``).

Comparator offset above the input pair's share
   Over 30 samples the breakpoint offset had a sigma of 2.37 mV, against 1.2 mV expected
   from the input pair's threshold mismatch. The kit draws its length mismatch once per
   instance whatever the finger count, which added about 0.8 mV, and the latch NMOS added
   1.1 mV. The input pair is now 30 um2 per side in four parallel instances, and the latch
   NMOS 12 um2 per side in four, which gave a sigma of 1.45 mV.

Search decisions out of order
   The breakpoint search lands inputs closer together than the comparator's 0.1 mV
   hysteresis, and one sample gave a 0 above a 1 only 0.02 mV apart, which the trip-point
   fit rejected. The fit now accepts such a pair within 0.2 mV and takes their mean.

Output offset read next to the trip point
   The first output offsets were averaged over the search samples. Those sit next to the
   trip point, where a slow decision closes the switches late, and the first follows the
   stage's start-up, so single samples read up to -4.2 mV. The bench now adds two cycles
   2 mV either side of the trip point and reads the offset there, which gives 0.6 mV at most.

Noise bench operating point
   With the CMFB of each held stage tied through a 1 TH inductor to a B source that read
   VCM and the stage's own VBN, gmin stepping, source stepping and the transient operating
   point all failed. The hold now subtracts a fixed source of 0.3 V, as the loop bench does,
   with nodesets at VCM on the outputs and top plates, and the operating point converges.

StrongARM at its operating point
   With its clock high the comparator rests at DC with both outputs near 0.44 V, whatever
   the input, so the SR latch holds S = SB = 0 and the swap of the amplify-phase stage stays
   open. The noise bench drives that stage's S, SB and DONE pins from sources.

Margin bench with steered references
   The first bench for two stages was a ring of four in which two drivers set the inputs
   of the stages under test by their references. Moving a driver's reference by up to
   0.3 V left its output still settling when the next stage sampled, and the branch slopes
   read 1.964 and 1.972 against 1.960 from a source. Each stage under test is now fed by a
   driver on the nominal references whose input comes through 1 kohm from the bench.

Search interval kept in driver commands
   The driver's error against its command drifted by 0.7 mV over the first cycles while
   its CMFB settled, so a search halved in commands ended with a last interval of 0.93 mV
   in measured inputs. The search now keeps its interval in measured inputs and corrects
   each command by the driver error of the cycle before, which ends within 0.16 mV.

Comparator latch sized up with the input pair
   Doubling the NMOS latch pair together with the input pair, for a lower offset, slowed the
   decision on 1 mV from 1.12 to 1.51 ns at tt, because each output carried twice the drain
   capacitance. Only the input pair and the tail switch were doubled, which kept 1.09 ns and
   took the input noise from 121 to 89 uV.

Extracted fingers
   Magic extracts every finger as a device of its own, so the drawn stage had 463
   transistors against the schematic's 178 and the stage bench took 4.9 minutes in place of
   1.7. ``gulmap.netlist`` gathers the extracted fingers back into the schematic's instances,
   with their drawn junction areas and every extracted capacitor, and signoff checks that
   netlist against the schematic. The stage bench then takes 2.2 minutes.

Shielded capacitor array
   The first drawn capacitor array had a grounded shield under its plates. Extraction gave
   172 to 180 fF from each bottom-plate net to ground against about 40 fF budgeted, and
   the extracted stage's slope fell to about 1.90. The array now has no shield, and its
   units are joined by short diagonal Metal5 links, which keeps each bottom-plate net
   under 45 fF.

Extracted slope below the schematic's
   With the array mended the extracted slope still read about 0.5 % below the schematic.
   The swap switches' on-resistance and 1.06 fF from the positive top plate to the
   negative OTA input took it there. The swap switches are now 8u (NMOS) and 16u (PMOS),
   the top-plate wire runs away from the other side's input (0.24 fF), and the sampling
   unit is drawn 2.015 um wide in place of 2 um (+0.7 %), a ratio of 0.967 that
   ``gulmap.netlist`` checks on the drawn plates.

Output offset read against the ideal gain
   The first output offset compared each output with an ideal stage of gain 1.96, so the
   stage's 0.4 % gain error at full scale read as 1.2 mV of offset on the negative branch.
   The bench now reads each output against an ideal stage scaled by the measured gain of
   its positive branch, so only the offset is left.

Slope of the drawn stage at hot and low supply
   At ss and at ff with 85 C and 1.14 V the slope falls below 1.94 on both branches of
   every stage, and in the whole circuit the orbit slope of every stage misses there too.
   The worst stage figures are 1.909 and 1.933, from the stage bench (``make crossings``),
   which reads the other branch inside the window only because of the way it drives the
   stage; ``make crossings`` runs no whole circuit at these corners. When the early
   sampling phase ends, the autozero switches open and the top plates drop by about 60 mV,
   and until the amplify phase begins no refresh set of the common-mode feedback is
   applied, so the OTA's outputs rise to a common mode of 0.77 V. The amplify phase starts
   from there, and the common-mode loop, which steers a third of the tail, brings it down
   in about 8 ns while the high output stays at 0.73 V, the top of its swing there. The
   differential output is still moving by 0.5 mV/ns when it is sampled. Two attempts are
   recorded. Taking VCM down by 40 mV moved that output by 0.9 mV only. Applying the
   amplify-phase refresh set from the end of the early sampling phase, so that the common
   mode is held through the gap (tried on the extracted netlist with those six gates
   moved, and on the schematic alike), took the slope from 1.909 to 1.915 at ss_hot and
   from 1.933 to 1.937 at ff_hot_low. The schematic stage reads 1.951 and 1.957 at the
   same corners, so the drawn stage's parasitics cost about 0.04 of slope there, against
   0.004 at tt; which parasitic does is not found yet. Not fixed: the case is listed in
   ``signoff/pending``.

Escape margin at ss_cold with mismatch
   In the 30 mismatch samples at ss_cold (``make margin_corners``) sample 10 leaves 0.94 mV,
   4.1 sigma, against the 8 sigma that the specification asks, because its second stage
   trips at 3.72 mV and its negative branches read 1.974 and 1.972. Not fixed: the fix is a
   comparator that cancels its own offset or a lower slope target, either of which is a
   change to the drawn stage, and the case is listed in ``signoff/pending``.

Substrate tie out of reach of the OTA's NMOS bias row
   The OTA's substrate ties ran along its bottom edge, its low rail, its sink rail and its
   top edge, so the upper part of XM20 (W 8 um, L 4 um) in the NMOS bias row lay 21.2 um from
   the nearest tie, against the 20 um of the kit's rule LU.b for every part of an N+ active
   outside the n-well. The kit's deck flags an active only when no part of it is within
   reach, so the stage passed signoff's DRC. A tie as tall as XM20 now stands beside it,
   on the VSS track, which leaves every N+ active of the stage within 20 um of a tie.

Drawn stage judged with undrawn blocks
   The configuration of the drawn stage ran the stage bench with the clock generator and
   bias generator, which are not drawn, so signoff judged its slope row on the schematic
   and failed it. That configuration now runs ``benches/stage_drawn.sp``, which gives the
   stage its phases, with the clock generator's delays at typical, and its bias current
   from the bench. Ramped with the supply, that bias current left the output common mode at
   0.76 V in cycle 3, where the slope is read, and one branch read 1.10; held from the
   start, as in the stage bench, it reads 1.959 and 1.954 at tt.

Model in Icarus too slow for the fips bench
   The real-number model ran 100,000 cycles of two cores in 9.6 s in Icarus, so the
   1,000,000 cycles of one fips sample would take about 100 s, 90 times over. The model
   is built once by Verilator (``make model``), which runs the same cycles in 1.5 s and
   gives the same bits as Icarus on the same seeds.

Stage figures on both phases
   The first stage-figure deck sampled stages 1 on PH1 and stages 2 on PH2, as in a core.
   Its decisions and swaps then fell at two instants of every cycle, and the run took 60 s
   for six cycles, against 34 s for nine cycles with every stage on PH1. At reltol 2e-3 the
   deck takes 24 to 28 s, and the slope moved by 2e-4 and the offsets by 12 uV against
   reltol 1e-3. A stage's figures are therefore measured on PH1 for either position, and the
   model bench's agreement row compares them with a core in which stage 2 samples on PH2.

Stage outputs still settling in the first cycles
   Against the lines through the settled points, the outputs of the first search cycles
   were off by 159 mV, 3 mV, 0.44 mV and 0.14 mV in cycles 1 to 4, because the stage's
   common-mode feedback and autozero are still starting. The near point of each branch is
   therefore taken from the last search cycle and from one more cycle placed 1 mV past the
   last interval on the other branch, and the far points from the two cycles after it.

Core bench without the reset gates
   The transistor core of the model bench stopped with "unknown subckt" at the core's reset
   gates, because no listed block uses sg13g2_nand2_1 or sg13g2_inv_2 and signoff brings
   the standard cells of the listed blocks only. The deck includes the kit's standard-cell
   netlist itself, whose cells that the listed blocks also use are ignored as redefinitions.

Breakpoint bench at a looser reltol
   A load of the next stage's switches and capacitors in place of the real next stage
   took a breakpoint sample from 112 s to 71 s, but moved its output offsets by 0.3 mV and
   its negative-branch slope from 1.968 to 1.963, so the real load stays. Taking reltol from
   5e-4 to 1e-3 took the deck from 103 s to 83 s at tt and moved the offsets by 5 uV, but
   in CI two of the 33 runs (tt samples 4 and 12) stopped with "timestep too small" at CLK,
   so the bench stays at 5e-4.

Stage figures from the first decisions
   In CI the stage-figure deck stopped in 21 of its 90 runs with decisions that were not
   monotonic in the input: the first decision, on 0 V while the stage was still starting,
   went to the wrong side of a trip point about 1 mV away, and the search then closed in
   on the wrong interval. The deck now starts on 20 mV and leaves the first two decisions
   out of the search, which takes one cycle more. The comparator also leans toward its
   last decisions by up to about 1.5 mV when a source drives it, so the point past the
   interval lies 3 mV beyond it and the trip point accepts a 0 above a 1 by 2.5 mV.

Timestep too small in the stage-figure deck
   Two, then six of 30 runs stopped with "timestep too small" at CLK or in the clock
   generator while the supply ramped. Starting the clock once the supply is up and giving
   CLK the 200 fF pad capacitance of the whole-circuit bench did not clear it, because
   trtol 20 was the cause, as it had been in the whole-circuit bench. Setting trtol 20 from
   the first stop on, after the ramp, left runs whose early phase showed repeated edges,
   and 26 of 90 runs then found no near point on one branch. With trtol at its default,
   9 of 90 runs still stopped in CI. Each stop came at one fixed point of the supply ramp
   for its sample (1.38 ns into a 2 ns ramp at tt, 4.32 ns into a 5 ns ramp at ss_cold),
   and a 1 kohm CLK resistance, no CLK capacitance, gmin 1e-10, maxord 2, vntol 1e-4 or
   pivtol 1e-13 all stopped at the same instant. Only a tighter reltol passed it. The deck
   now runs at reltol 1e-3 through the ramp and the first two cycles and at 2e-3 from the
   first stop on, and the supply takes 5 ns to ramp, with the clock starting after it.
   Over 90 runs one more stopped the same way at CLK in its sixth cycle (ff_hot sample 11),
   so a run that stops with "timestep too small" is run once more at 1e-3 throughout. That
   run passed, and the stopped run's folder is kept beside it.

Decisions read while S was switching
   Two of 90 fips runs at ss_cold stopped because the near and far points did not cover
   both branches of one stage. The stage passes its decision to S as its amplify phase
   starts, which at ss_cold is 0.575 of a cycle in, and the script read S 3 ns after the
   sampling edge, about 0.57 of a cycle in, so it took the previous cycle's decision where
   the deck had read the new one. S switched 0.7 to 2.2 ns after the sampling edge over
   the corners, later the closer the input lay to the trip point. The deck now stops three
   quarters of a cycle in, and the script reads each decision halfway between the sampling
   edge and the edge at which the next stage samples the output. The breakpoint bench's
   script read its decisions at the same 3 ns and now reads them the same way, which left
   its figures at tt unchanged.

Whole-circuit bench at reltol 2e-3
   To save CPU time the whole-circuit bench was run at reltol 2e-3. At tt it took 929 s of
   CPU against 1,154 s of run time for the same run at 1e-3 beside it, and its orbit
   slopes moved by 1e-4, and at ss_cold and ff_hot every row held. Mismatch sample 1 at tt
   then stopped with "timestep too small" at CLK 1.17 ns into the supply ramp, as the
   stage-figure deck had, so the bench stays at 1e-3.

Slow start of the bias lines at ss_cold
   Ramping the bias current with the supply in the stage-figure deck took the model bench
   at ss_cold to a 2.57 % model agreement and 82 FIPS blocks in CI, because the stages'
   positive slopes read 1.845 and their offsets 13 and -18 mV. While the supply rises the
   OTAs' bias lines follow it through the gate capacitance of their large current sources,
   and with no current yet in the bias mirror nothing pulls them down. At ss_cold the 10 uA
   then took five cycles to bring them to 0.60 V, so the search and near points fell on a
   stage that was still starting. The bias current now flows from the start, and the lines
   settle within two cycles at ss_cold. The whole-circuit bench keeps the ramped bias,
   because it shows the start-up that a user sees, and its start-up row holds there.

Circuit fault that stopped the model bench
   The clock-gap fault (the gap delay typed ten times long) stopped the model bench's trip
   point search, because the stage's decision then came too late for the search's timing,
   and a bench that stops catches nothing. The bias-mirror fault (a tenth of the bias
   current) leaves every simulation running and takes the stage slopes to 0.17 and 0.43,
   so the model's output passes no FIPS block. That fault is aimed at the model bench's
   FIPS row, and the clock-gap fault at the clock bench's gap row.

Proportion test that missed a biased core
   The adaptive-proportion test counted, as the standard defines it, the occurrences of each
   window's first sample. A core at 72 % of one value was then caught only by windows that
   began with that value, and two windows in a row began with the other one, so the bias
   went unflagged for 3,448 samples. Each window now counts its ones and alarms when either
   value reaches the cutoff, whose false-alarm rate adds both tails.

XOR of a stalled core and a healthy one
   The health bench first judged that the output still looks healthy while one core is
   stalled by a FIPS monobit count on the XOR, and that failed, because the XOR is then the
   other core's raw stream, which holds about 45.5 % ones. The bench now shows that the
   health tests run on the XOR alone raise no alarm while the per-core tests latch, and it
   prints the monobit count beside it.
