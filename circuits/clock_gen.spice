* Nonoverlapping clock generator
.subckt clock_gen CLK RST_N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RST RSTB VDD VSS

* Every phase is decoded from CLK and two delayed copies of it, LATE1 (lead) and LATE2 (gap).
* PH1 and PH2 never overlap because LATE2 is a delayed copy of LATE1.
* The long-channel stages track over the corners because mobility and threshold move in opposite directions with temperature.

* lead delay
XLEADP SLOW1 CLK VDD VDD sg13_lv_pmos w=0.6u l=1.85u    ; long channel sets about 1 ns, wider to match the nmos edge
XLEADN SLOW1 CLK VSS VSS sg13_lv_nmos w=0.15u l=1.85u
XLATE1P LATE1 SLOW1 VDD VDD sg13_lv_pmos w=2u l=0.13u     ; restores the edge for two gates and the gap stage
XLATE1N LATE1 SLOW1 VSS VSS sg13_lv_nmos w=1u l=0.13u

* gap delay
XGAPP SLOW2 LATE1 VDD VDD sg13_lv_pmos w=0.65u l=2.3u     ; long channel sets about 1.5 ns, wider to match the nmos edge
XGAPN SLOW2 LATE1 VSS VSS sg13_lv_nmos w=0.15u l=2.3u
XLATE2P LATE2 SLOW2 VDD VDD sg13_lv_pmos w=3u l=0.13u     ; restores the edge for four gates
XLATE2N LATE2 SLOW2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* phase decode
XEARLY1 EARLY1B CLK LATE2 VDD VSS sg13g2_nand2_2
XMAIN1 MAIN1B LATE1 LATE2 VDD VSS sg13g2_nand2_2
XEARLY2 EARLY2 CLK LATE2 VDD VSS sg13g2_nor2_2
XMAIN2 MAIN2 LATE1 LATE2 VDD VSS sg13g2_nor2_2

* complements
* Each output pair is driven from a node and its inverse, so the pair skew is about one inv_4 delay.
XEARLY1S EARLY1 EARLY1B VDD VSS sg13g2_inv_4
XMAIN1S MAIN1 MAIN1B VDD VSS sg13g2_inv_4
XEARLY2S EARLY2B EARLY2 VDD VSS sg13g2_inv_4
XMAIN2S MAIN2B MAIN2 VDD VSS sg13g2_inv_4

* output drivers, about 100 fF of switch gates each
* The drivers behind the inv_4 split are 30 % wider to make up its delay.
XPH1P PH1 MAIN1B VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4        ; about 100 ps edges into 100 fF
XPH1N PH1 MAIN1B VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2
XPH1BP PH1B MAIN1 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4       ; wider, behind the split
XPH1BN PH1B MAIN1 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
XPH1EP PH1E EARLY1B VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4     ; about 100 ps edges into 100 fF
XPH1EN PH1E EARLY1B VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2
XPH1EBP PH1EB EARLY1 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4    ; wider, behind the split
XPH1EBN PH1EB EARLY1 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
XPH2P PH2 MAIN2B VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4        ; wider, behind the split
XPH2N PH2 MAIN2B VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
XPH2BP PH2B MAIN2 VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4       ; about 100 ps edges into 100 fF
XPH2BN PH2B MAIN2 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2
XPH2EP PH2E EARLY2B VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4     ; wider, behind the split
XPH2EN PH2E EARLY2B VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
XPH2EBP PH2EB EARLY2 VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4    ; about 100 ps edges into 100 fF
XPH2EBN PH2EB EARLY2 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2

* reset synchroniser
* RST_N clears both flops at once, so reset asserts without a clock and releases on the second rising edge.
* The first flop takes RST_N as its data instead of a tie cell, which is the same once reset is released.
XS1 S1 S1N CLK RST_N RST_N VDD VSS sg13g2_dfrbp_1
XS2 RSTB RST CLK S1 RST_N VDD VSS sg13g2_dfrbp_1

.ends
