Headroom at ss_cold
===================

The residue stage has its least headroom at the slow corner (mos_ss, -40 C, VDD 1.14 V), where
every threshold is about 80 mV higher than at typical. The table below gives the threshold and
saturation voltage of each critical device at that corner, at the gm/ID it is designed for, and its
margin against the limit that the budget allots to it. The OTA output swings 0.44 to 0.76 V
(VCM = 0.6 V plus or minus 160 mV per side).

The figures are read from ngspice sweeps of single devices made by ``scripts/gmid.py`` at the tt,
ss_cold and ff_hot corners (tables in ``build/gmid/``, curves in ``doc/gmid.png``). The main tables
hold sg13_lv_nmos and sg13_lv_pmos at VDS 0.6 V and W 10 um for L from 0.13 to 2 um. Vth is the
threshold that the PSP model reports at the operating point, and Vdsat is its saturation voltage
(``vdss``). Input pairs are taken from a second sweep with the gate at VCM and the source swept, so
their threshold includes body effect. The switch resistance comes from a third sweep of the
transmission gate at 10 mV drain-source voltage, with its gates at 1.14 V and 0 V. You can
reproduce every number with ``python3 scripts/gmid.py``.

.. list-table:: Headroom at ss_cold, 1.14 V
   :header-rows: 1

   * - Device
     - Operating point
     - Vth (V)
     - Vdsat (V)
     - Needs
     - Limit
     - Margin
   * - OTA input pair, NMOS L 1 um
     - gm/ID 14, gate at 0.6 V, VGS 0.434 V
     - 0.322
     - 0.133
     - source at 0.166 V
     - see tail
     -
   * - OTA tail, NMOS L 1 um
     - gm/ID 10, VDS 0.166 V
     - 0.304
     - 0.177
     - VDS of 0.1 V
     - keeps 0.1 V
     - +0.066 V
   * - Folded cascode, NMOS source and cascode, L 1 um
     - gm/ID 10 each
     - 0.304
     - 0.177 each
     - 0.354 V above VSS
     - 0.3 V above VSS
     - -0.054 V (+0.086 V to the 0.44 V output)
   * - Folded cascode, PMOS source and cascode, L 1 um
     - gm/ID 10 each
     - 0.429
     - 0.175 each
     - 0.349 V below VDD
     - 0.3 V below VDD
     - -0.049 V (+0.031 V to the 0.76 V output)
   * - Comparator input pair, NMOS L 0.5 um
     - gate at 0.6 V, source at 0.05 V
     - 0.345
     - 0.188
     - overdrive 0.205 V
     - about 0.15 V of overdrive
     - +0.055 V
   * - Comparator input pair, NMOS L 1 um
     - gate at 0.6 V, source at 0.05 V
     - 0.310
     - 0.211
     - overdrive 0.240 V
     - about 0.15 V of overdrive
     - +0.090 V
   * - Transmission gate, L 0.5 um, NMOS 4 um and PMOS 8 um
     - VIN 0.44 to 0.76 V
     - 0.34 and 0.44
     -
     - Ron 2.84 kohm at VIN 0.68 V
     - below 3 kohm
     - +0.16 kohm

Vdsat hardly depends on L at a given gm/ID (0.172 to 0.180 V at gm/ID 10 for L 0.5 to 2 um), so a
longer device does not buy headroom.

Design consequences
-------------------

The input pair and the comparator have more headroom than the budget assumed. At gm/ID 14 the OTA
input pair leaves its tail at 0.166 V, which meets the 0.1 V limit. However, a tail at gm/ID 10
would sit 11 mV below its own Vdsat, so you should run the tail at gm/ID 14 (Vdsat 0.136 V).

The folded cascode does not fit the budget at gm/ID 10. Each stack needs about 0.35 V, 50 mV more
than the 0.3 V that the budget allots. The NMOS side still clears the lowest output by 86 mV, but the
PMOS side clears the highest output by only 31 mV. At gm/ID 13 or more, Vdsat falls to 0.143 V and
a stack needs 0.29 V, which meets the budget on both sides.

The switch meets its limit with only 5 % to spare, at VIN 0.68 V where the NMOS has lost most of
its drive. Its worst case at tt is 1.64 kohm. You should not make the switch narrower or longer.
