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

RESULTS_TABLE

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
