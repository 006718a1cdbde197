* Nonoverlapping clock generator
.subckt clock_gen CLK RST_N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RST RSTB VDD VSS

* clock input
XCKN CKN CLK VDD VSS sg13g2_inv_1
XCKP CKP CKN VDD VSS sg13g2_inv_1

* early phases
* Each early phase rises only after the other main phase has been low for the gap delay,
* and falls with its own clock level, so the main phases follow it by the lead delay.
XE1 E1 CKN G2 VDD VSS sg13g2_nor2_1
XE2 E2 CKP G1 VDD VSS sg13g2_nor2_1

* lead delay, PH1
XL1A L1A E1 VDD VSS sg13g2_dlygate4sd3_1   ; about 0.37 ns each at tt
XL1B L1B L1A VDD VSS sg13g2_dlygate4sd3_1
XL1C L1C L1B VDD VSS sg13g2_dlygate4sd2_1

* lead delay, PH2
XL2A L2A E2 VDD VSS sg13g2_dlygate4sd3_1
XL2B L2B L2A VDD VSS sg13g2_dlygate4sd3_1
XL2C L2C L2B VDD VSS sg13g2_dlygate4sd2_1

* main phases, high from the early rise to the delayed fall
XM1 M1N E1 L1C VDD VSS sg13g2_nor2_1
XM2 M2N E2 L2C VDD VSS sg13g2_nor2_1
XM1P M1 M1N VDD VSS sg13g2_inv_2        ; fast split keeps the complement skew under 50 ps
XM2P M2 M2N VDD VSS sg13g2_inv_2

* gap delay, PH1 to PH2
XG1A G1A M1 VDD VSS sg13g2_dlygate4sd3_1
XG1B G1B G1A VDD VSS sg13g2_dlygate4sd3_1
XG1C G1C G1B VDD VSS sg13g2_dlygate4sd3_1
XG1D G1 G1C VDD VSS sg13g2_dlygate4sd2_1

* gap delay, PH2 to PH1
XG2A G2A M2 VDD VSS sg13g2_dlygate4sd3_1
XG2B G2B G2A VDD VSS sg13g2_dlygate4sd3_1
XG2C G2C G2B VDD VSS sg13g2_dlygate4sd3_1
XG2D G2 G2C VDD VSS sg13g2_dlygate4sd2_1

* early complements
XE1N E1N E1 VDD VSS sg13g2_inv_2
XE2N E2N E2 VDD VSS sg13g2_inv_2

* output drivers
* Each pair is driven from one node and its inverse, so the skew is about one inv_2 delay.
XOP1 PH1 M1 VDD VSS sg13g2_buf_4          ; about 100 fF of switch gates and logic
XOP1B PH1B M1N VDD VSS sg13g2_buf_4
XOP1E PH1E E1 VDD VSS sg13g2_buf_4
XOP1EB PH1EB E1N VDD VSS sg13g2_buf_4
XOP2 PH2 M2 VDD VSS sg13g2_buf_4
XOP2B PH2B M2N VDD VSS sg13g2_buf_4
XOP2E PH2E E2 VDD VSS sg13g2_buf_4
XOP2EB PH2EB E2N VDD VSS sg13g2_buf_4

* reset synchroniser
* RST_N clears both flops at once, so reset asserts without a clock and releases on the second rising edge.
XTIE ONE VDD VSS sg13g2_tiehi
XS1 S1 S1N CKP ONE RST_N VDD VSS sg13g2_dfrbp_1
XS2 S2 S2N CKP S1 RST_N VDD VSS sg13g2_dfrbp_1
XORST RST S2N VDD VSS sg13g2_buf_4
XORSTB RSTB S2 VDD VSS sg13g2_buf_4

.ends
