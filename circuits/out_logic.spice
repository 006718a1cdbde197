* Output XOR and retiming
.subckt out_logic S1A S2A S1B S2B CLK RND0 RND1 RAWA0 RAWA1 RAWB0 RAWB1 VDD VSS

* clock buffers
XCKP CKP CLK VDD VSS sg13g2_buf_2       ; six flop clock pins
XCKN CKN CLK VDD VSS sg13g2_inv_1

* reset tie
XTIE ONE VDD VSS sg13g2_tiehi

* capture stage-2 bits on the falling edge
XC2A C2A C2AN CKN S2A ONE VDD VSS sg13g2_dfrbp_1
XC2B C2B C2BN CKN S2B ONE VDD VSS sg13g2_dfrbp_1

* combine the cores
XX0 X0 S1A S1B VDD VSS sg13g2_xor2_1
XX1 X1 C2A C2B VDD VSS sg13g2_xor2_1

* output registers
XRND0 RND0 RND0N CKP X0 ONE VDD VSS sg13g2_dfrbp_1
XRND1 RND1 RND1N CKP X1 ONE VDD VSS sg13g2_dfrbp_1
XRAWA0 RAWA0 RAWA0N CKP S1A ONE VDD VSS sg13g2_dfrbp_1
XRAWA1 RAWA1 RAWA1N CKP C2A ONE VDD VSS sg13g2_dfrbp_1
XRAWB0 RAWB0 RAWB0N CKP S1B ONE VDD VSS sg13g2_dfrbp_1
XRAWB1 RAWB1 RAWB1N CKP C2B ONE VDD VSS sg13g2_dfrbp_1

.ends
