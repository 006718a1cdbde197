# Gulmap

Gulmap is a 50 Mb/s true random bit source for the crypto accelerator of a microcontroller,
built in IHP SG13G2 with sg13_lv MOS devices and cap_cmim capacitors. Two cores iterate the
tent map y = g|x| - FS on a differential voltage, each through two flip-around
switched-capacitor residue stages that run on opposite phases of a 25 MHz clock. Each stage's
comparator decision forms |x| for the next iteration and is also the core's output bit. The
two cores' bits are XORed into the output, two bits per clock cycle.

```
 VREFP VREFN VCM   IBIAS
   |     |    |      |
   |     |    |  +---+------+      one mirrored current per stage
   |     |    |  | bias_gen |-------------------------------+
   |     |    |  +----------+                               |
   v     v    v                                             v
 +------------------------- core A --------------------------+
 | clock_gen: PH1 PH1E PH2 PH2E and complements, reset sync  |
 |                                                           |
 |  X0A --(reset)--> residue_stage 1 --> residue_stage 2 --+ |
 |                   (samples on PH1)   (samples on PH2)   | |
 |        +------------------------------------------------+ |
 +-----------|------------------------------|----------------+
             | S1A                          | S2A
 core B (same, reset state X0B): S1B, S2B   v
                                  out_logic --> RND[1:0], RAW_A[1:0], RAW_B[1:0]
```

## Results

Each figure below comes from the transistor-level schematic with estimated wire loads,
simulated by the test command's `signoff run signoff/gulmap.toml` (the bench is named in the
first column; `signoff sim signoff/gulmap.toml BENCH --corner CORNER` repeats one run).
Nothing is drawn or extracted yet, and the model rows are not built.

| Row (bench) | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Slope of each branch (`stage`) | 1.94 to 1.98 | 1.961, 1.959 | 1.959, 1.952 | 1.957, 1.956 | schematic |
| Decision time for 1 mV, window (`stage`) | within 2.5 ns less 30 % | 1.10 ns of 2.67 ns | 1.49 ns of 2.83 ns | 1.04 ns of 2.57 ns | schematic |
| Escape bound at the measured slope (`stage`) | above the offset | 6.3 mV | 6.5 mV | 6.8 mV | schematic |
| Breakpoint offset, 30 mismatch samples (`breakpoint`) | -10 to 10 mV | -2.92 to 3.50 mV (sigma 1.41 mV) | | | schematic |
| Output offset, positive and negative branch, 30 samples (`breakpoint`) | -2 to 2 mV | -1.12 to 1.00, -1.83 to 1.06 mV | | | schematic |
| OTA phase margin, amplify and autozero (`loop`) | at least 55 deg | 73.4 | 72.2 | 70.5 | schematic |
| CMFB phase margin, amplify and autozero (`loop`) | at least 45 deg | 88.2 | 86.7 | 88.6 | schematic |
| OTA A0, unity-gain frequency, supply current (`loop`) | | 60.6 dB, 109 MHz, 367 uA | 59.4 dB, 168 MHz, 348 uA | 61.1 dB, 91 MHz, 382 uA | schematic |
| Orbit slope of each core (`whole`) | 1.94 to 1.98 | 1.9617, 1.9617 | 1.9577, 1.9575 | 1.9580, 1.9581 | schematic |
| Start-up (`whole`) | at most 32 cycles | 5 | 5 | 4 | schematic |
| Longest run of core A, core B, RND (`whole`) | at most 16 | 5, 9, 6 | 6, 8, 9 | 4, 6, 9 | schematic |
| Output errors (`whole`) | | 0 | 0 | 0 | schematic |
| Power at 25 MHz (`whole`) | at most 3 mW at tt | 1.97 mW | 1.79 mW | 2.17 mW | schematic |
| Orbit slope, start-up and longest run, 2 mismatch samples (`whole`) | as above | 1.9612 to 1.9631, 5 cycles, 7 at most | | | schematic |
| Slope from a 50 MHz clock, stretch (`stage`) | 1.94 to 1.98 | 1.11, 1.80 (missed) | | | schematic |

The breakpoint offset meets its row and, in all 30 samples, the design target of 3.5 mV,
with its largest sample at that target. The 50 MHz stretch row is missed, because the clock
generator's fixed delays leave about 7 ns of the 10 ns half period for the amplify phase.
The rows still open are listed in `signoff/pending`, which the test command prints.

## Running it

You need ngspice 45, Python 3 with NumPy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`,
and `signoff`, the sign-off tool that judges every row of the specification. Only a run whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on
the pending list in `signoff/pending`.

Run the whole circuit at the typical corner and print its figures:

    make whole

Run the tests (pytest, then `signoff run` on every configuration in `signoff/`, then the
pending list):

    make test

Other targets: `make sim BENCH=stage CORNER=ss_cold` runs one bench at one corner, and
`make gmid` writes the gm/ID tables into `build/gmid/` and the plot `doc/gmid.png`.
