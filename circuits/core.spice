* Chaotic core, two residue stages in a loop
.subckt core CLK RST_N VREFP VREFN VCM IB1 IB2 X0P X0N S1 S2 VDD VSS

* clocks and synchronised reset
XCLK CLK RST_N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RST RSTB VDD VSS clock_gen

* stage 1 samples on PH1, stage 2 on PH2
XST1 X1P X1N X2P X2N VREFP VREFN VCM IB1 PH1 PH1B PH1E PH1EB PH2 PH2B VDD S1 S1B DONE1 VDD VSS residue_stage
XST2 X2P X2N X1P X1N VREFP VREFN VCM IB2 PH2 PH2B PH2E PH2EB PH1 PH1B RSTB S2 S2B DONE2 VDD VSS residue_stage

* reset state into stage 1
* Stage 2 leaves its output switches open in reset, so stage 1 samples X0 in its place.
XRG RGN PH1 RST VDD VSS sg13g2_nand2_1
XRG1 RG RGN VDD VSS sg13g2_inv_2
XRG2 RGB RG VDD VSS sg13g2_inv_2
XX0PN X1P RG X0P VSS sg13_lv_nmos w=2u l=0.5u   ; X0 is a DC level, so a small gate settles in one phase
XX0PP X1P RGB X0P VDD sg13_lv_pmos w=4u l=0.5u
XX0NN X1N RG X0N VSS sg13_lv_nmos w=2u l=0.5u
XX0NP X1N RGB X0N VDD sg13_lv_pmos w=4u l=0.5u

* estimated wire loads of the loop
CW1P X1P VSS 20f
CW1N X1N VSS 20f
CW2P X2P VSS 20f
CW2N X2N VSS 20f
.ends core
