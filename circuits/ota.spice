* Folded cascode OTA
.subckt ota INP INN OUTP OUTN VCM IB PHS PHSB PHA PHAB VDD VSS

* stability probes
* These 0 V sources sit between the cascode drains and the output pins, where every
* differential and common-mode loop passes. The loop bench injects through them.
VPRBP YP OUTP 0
VPRBN YN OUTN 0

* input pair
XM1 D1 INP TAIL VSS sg13_lv_nmos w=32u l=0.5u ng=4     ; gm/ID 14 at 120 uA, L 0.5u keeps Cgs small against Cf
XM2 D2 INN TAIL VSS sg13_lv_nmos w=32u l=0.5u ng=4

* input cascodes
XM3 F1 VBIC D1 VSS sg13_lv_nmos w=24u l=0.35u ng=4     ; multiply the pair's ro, Vds of the pair 0.24 V at ss_cold
XM4 F2 VBIC D2 VSS sg13_lv_nmos w=24u l=0.35u ng=4

* tail, about a third of it under common-mode control
XM5 TAIL VBN VSS VSS sg13_lv_nmos w=136u l=1u ng=34    ; 5 uA fingers, gm/ID 17, Vds 0.15 V at ss_cold
XM6 TAIL CMC VSS VSS sg13_lv_nmos w=56u l=1u ng=14

* folding current sources
XM7 F1 IB VDD VDD sg13_lv_pmos w=238u l=1u ng=34       ; 5 uA fingers, gm/ID 13, Vsd 0.21 V at ss_cold
XM8 F2 IB VDD VDD sg13_lv_pmos w=238u l=1u ng=34

* PMOS cascodes
XM9 YN VBPC F1 VDD sg13_lv_pmos w=30u l=0.35u ng=4     ; short L for a high folding-node pole
XM10 YP VBPC F2 VDD sg13_lv_pmos w=30u l=0.35u ng=4

* NMOS cascodes
XM11 YN VBNC X1 VSS sg13_lv_nmos w=24u l=1u ng=4       ; gm/ID 14, saturated at 0.44 V out at ss_cold
XM12 YP VBNC X2 VSS sg13_lv_nmos w=24u l=1u ng=4

* output sinks
XM13 X1 VBS VSS VSS sg13_lv_nmos w=72u l=4u ng=9       ; 5 uA fingers, long for ro
XM14 X2 VBS VSS VSS sg13_lv_nmos w=72u l=4u ng=9

* reference diode at IB
XM15 IB IB VDD VDD sg13_lv_pmos w=14u l=1u ng=2

* tail reference
XM16 VBN IB VDD VDD sg13_lv_pmos w=7u l=1u ng=1
XM17 VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* sink reference at the sink drain voltage
XM18 VBS IB VDD VDD sg13_lv_pmos w=7u l=1u ng=1
XM19 VBS VBNC XR VSS sg13_lv_nmos w=2.7u l=1u ng=1
XM20 XR VBS VSS VSS sg13_lv_nmos w=8u l=4u ng=1

* NMOS cascode gate
XM21 VBNC IB VDD VDD sg13_lv_pmos w=7u l=1u ng=1
XM22 VBNC VBNC XA VSS sg13_lv_nmos w=2.7u l=1u ng=1
XM23 XA VBNC VSS VSS sg13_lv_nmos w=1u l=4u ng=1        ; triode, sets the sink Vds, 0.2 V at ss_cold

* PMOS cascode gate
XM24 VBPC VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XM25 VBPC VBPC XC VDD sg13_lv_pmos w=3.3u l=0.35u ng=1
XM26 XC VBPC VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1      ; triode, sets the source Vsd near 0.21 V at ss_cold

* input cascode gate, one diode above the tail
XM27 VBIC IB VDD VDD sg13_lv_pmos w=7u l=1u ng=1
XM28 VBIC VBIC TAIL VSS sg13_lv_nmos w=0.4u l=3u ng=1

* common-mode sense capacitors
XC1 CMC OUTP cap_cmim w=4u l=4u        ; 25 fF, a larger share of CMC against the XM6 gate
XC2 CMC OUTN cap_cmim w=4u l=4u

* refresh capacitors, set A charged to VCM - VBN while PHS is high and applied while PHA is high
XC3 RPB RP cap_cmim w=5u l=5u          ; 38 fF, larger than the sense pair for a fast start
XC4 RNB RN cap_cmim w=5u l=5u
XM29 RP PHA OUTP VSS sg13_lv_nmos w=1u l=0.5u
XM30 RP PHAB OUTP VDD sg13_lv_pmos w=2u l=0.5u
XM31 RN PHA OUTN VSS sg13_lv_nmos w=1u l=0.5u
XM32 RN PHAB OUTN VDD sg13_lv_pmos w=2u l=0.5u
XM33 RP PHS VCM VSS sg13_lv_nmos w=1u l=0.5u
XM34 RP PHSB VCM VDD sg13_lv_pmos w=2u l=0.5u
XM35 RN PHS VCM VSS sg13_lv_nmos w=1u l=0.5u
XM36 RN PHSB VCM VDD sg13_lv_pmos w=2u l=0.5u
XM37 RPB PHA CMC VSS sg13_lv_nmos w=1u l=0.5u
XM38 RNB PHA CMC VSS sg13_lv_nmos w=1u l=0.5u
XM39 RPB PHS VBN VSS sg13_lv_nmos w=1u l=0.5u
XM40 RNB PHS VBN VSS sg13_lv_nmos w=1u l=0.5u

* refresh capacitors, set B charged while PHA is high and applied while PHS is high
* With only the sense pair on CMC in the autozero phase, a few mV of injection on CMC
* moved the output common mode by 0.2 V, because the XM6 gate outweighs the sense pair.
XC7 SPB SP cap_cmim w=5u l=5u
XC8 SNB SN cap_cmim w=5u l=5u
XM53 SP PHS OUTP VSS sg13_lv_nmos w=1u l=0.5u
XM54 SP PHSB OUTP VDD sg13_lv_pmos w=2u l=0.5u
XM55 SN PHS OUTN VSS sg13_lv_nmos w=1u l=0.5u
XM56 SN PHSB OUTN VDD sg13_lv_pmos w=2u l=0.5u
XM57 SP PHA VCM VSS sg13_lv_nmos w=1u l=0.5u
XM58 SP PHAB VCM VDD sg13_lv_pmos w=2u l=0.5u
XM59 SN PHA VCM VSS sg13_lv_nmos w=1u l=0.5u
XM60 SN PHAB VCM VDD sg13_lv_pmos w=2u l=0.5u
XM61 SPB PHS CMC VSS sg13_lv_nmos w=1u l=0.5u
XM62 SNB PHS CMC VSS sg13_lv_nmos w=1u l=0.5u
XM63 SPB PHA VBN VSS sg13_lv_nmos w=1u l=0.5u
XM64 SNB PHA VBN VSS sg13_lv_nmos w=1u l=0.5u

* autozero switches, unity gain while PHS is high
XM41 OUTP PHS INN VSS sg13_lv_nmos w=4u l=0.5u
XM42 OUTP PHSB INN VDD sg13_lv_pmos w=8u l=0.5u
XM43 OUTN PHS INP VSS sg13_lv_nmos w=4u l=0.5u
XM44 OUTN PHSB INP VDD sg13_lv_pmos w=8u l=0.5u

* sampling-phase compensation
* In unity gain the sampling capacitors hang behind the driver's resistance, so the
* outputs carry little capacitance and the loop crosses near 400 MHz at ss_cold. These
* two capacitors put 0.37 pF across the outputs while PHS is high only. Each is shorted
* to its own output while PHA is high, so no plate pair ever floats.
XC5 OUTP ZN cap_cmim w=11u l=11u
XC6 OUTN ZP cap_cmim w=11u l=11u
XM45 ZN PHS OUTN VSS sg13_lv_nmos w=2u l=0.5u
XM46 ZN PHSB OUTN VDD sg13_lv_pmos w=4u l=0.5u
XM47 ZP PHS OUTP VSS sg13_lv_nmos w=2u l=0.5u
XM48 ZP PHSB OUTP VDD sg13_lv_pmos w=4u l=0.5u
XM49 ZN PHA OUTP VSS sg13_lv_nmos w=1u l=0.5u
XM50 ZN PHAB OUTP VDD sg13_lv_pmos w=2u l=0.5u
XM51 ZP PHA OUTN VSS sg13_lv_nmos w=1u l=0.5u
XM52 ZP PHAB OUTN VDD sg13_lv_pmos w=2u l=0.5u

.ends ota
