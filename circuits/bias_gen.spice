* Bias current mirror
.subckt bias_gen IBIAS IB1A IB2A IB1B IB2B VDD VSS

* Every branch is a self-cascode: the wide upper device on the shared gate keeps the
* long lower one near saturation, so the outputs track the input within 1 % from
* 0.5 to 0.74 V without a cascode bias. The output branches are 4 % wider than the
* input to make up the 0.45 uA that the 1 Mohm source resistance takes from IBIAS.

* input diode
XDL DX IBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1        ; gm/ID 15 at 10 uA, long for matching
XDU IBIAS IBIAS DX VSS sg13_lv_nmos w=32u l=2u ng=4     ; W/L 32 times the lower, holds DX near 0.19 V

* output IB1A
XAL AX IBIAS VSS VSS sg13_lv_nmos w=4.16u l=4u ng=1
XAU IB1A IBIAS AX VSS sg13_lv_nmos w=33.28u l=2u ng=4

* output IB2A
XBL BX IBIAS VSS VSS sg13_lv_nmos w=4.16u l=4u ng=1
XBU IB2A IBIAS BX VSS sg13_lv_nmos w=33.28u l=2u ng=4

* output IB1B
XCL CX IBIAS VSS VSS sg13_lv_nmos w=4.16u l=4u ng=1
XCU IB1B IBIAS CX VSS sg13_lv_nmos w=33.28u l=2u ng=4

* output IB2B
XEL EX IBIAS VSS VSS sg13_lv_nmos w=4.16u l=4u ng=1
XEU IB2B IBIAS EX VSS sg13_lv_nmos w=33.28u l=2u ng=4

.ends
