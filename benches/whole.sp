Whole circuit, both cores and output logic

.include $ROOT/circuits/core.spice
.include $ROOT/circuits/gulmap.spice

.param tclk={1u/fclk_mhz}
.param trst={8*tclk + 0.3*tclk}
.param tstop={76.5*tclk}

* supply and its current sense
* The supply ramps up from zero, because flip-flops without a reset have no unique
* operating point and a failed one leaves them metastable.
Vdd vdd 0 pwl(0 0 2n {vdd})
Vss vss 0 0

* clock and reset through 50 ohm, with the pad capacitance at CLK
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
Rclk clk_src clk 50
Cclk clk 0 200f
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
Rrst rst_src rst_n 50

* bias current, 10 uA with 1 Mohm and 100 fF
* The bias and the references ramp with the supply, so the operating point is all zero.
* At full value over the unpowered circuit, the ss_cold operating point needed source
* stepping and failed outright with other pivot settings.
Ibias 0 ibias pwl(0 0 2n 10u)
Rbias ibias 0 1meg
Cbias ibias 0 100f

* references through 100 ohm
Vrefp refp_src 0 pwl(0 0 2n 0.75625)
Rrefp refp_src vrefp 100
Vrefn refn_src 0 pwl(0 0 2n 0.44375)
Rrefn refn_src vrefn 100
Vvcm vcm_src 0 pwl(0 0 2n 0.6)
Rvcm vcm_src vcm 100

XDUT clk rst_n ibias vrefp vrefn vcm rnd0 rnd1 rawa0 rawa1 rawb0 rawb1 vdd vss gulmap

* each output into a kit flip-flop
XL0 ql0 qln0 clk rnd0 vdd vdd vss sg13g2_dfrbp_1
XL1 ql1 qln1 clk rnd1 vdd vdd vss sg13g2_dfrbp_1
XL2 ql2 qln2 clk rawa0 vdd vdd vss sg13g2_dfrbp_1
XL3 ql3 qln3 clk rawa1 vdd vdd vss sg13g2_dfrbp_1
XL4 ql4 qln4 clk rawb0 vdd vdd vss sg13g2_dfrbp_1
XL5 ql5 qln5 clk rawb1 vdd vdd vss sg13g2_dfrbp_1

* TSTEP also caps the step at 1 ns, which the settling needs. At 4 ns the residues moved by 0.5 mV.
.tran 1n {tstop}
* Run at reltol 1e-3, which halves the run time and moved the stage slope by 0.003.
* The looser abstol and vntol, with the CLK pad capacitance, stop "timestep too small" at CLK.
* pivtol 1e-15 lets Sparse pivot on the small conductances of the cold circuit. With the
* default, the fill-in triples at ss_cold and factoring takes a third of the run.
* Keep trtol at its default. At 20 it saved a third of the iterations, but a mismatch sample
* then stopped with "timestep too small" at CLK.
* rshunt puts 1 Tohm from every node to ground, which takes a 100 fF node at 0.6 V down by
* 0.24 uV in a 40 ns cycle. Without it the ff_hot run stops with "timestep too small" at CLK
* 440 ns in, also at reltol 5e-4 or maxord 2.
.options method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5 pivtol=1e-15 rshunt=1e12 num_threads=1
.control
save v(clk) v(rst_n) v(vdd) v(refp_src) v(refn_src) v(vcm_src) i(vdd) i(vrefp) i(vrefn) i(vvcm) v(ibias)
save v(rnd0) v(rnd1) v(rawa0) v(rawa1) v(rawb0) v(rawb1)
save v(xdut.xca.x1p) v(xdut.xca.x1n) v(xdut.xca.x2p) v(xdut.xca.x2n) v(xdut.xca.ph1e) v(xdut.xca.ph2e)
save v(xdut.xcb.x1p) v(xdut.xcb.x1n) v(xdut.xcb.x2p) v(xdut.xcb.x2n) v(xdut.xcb.ph1e) v(xdut.xcb.ph2e)
save v(xdut.s1a) v(xdut.s2a) v(xdut.s1b) v(xdut.s2b)
run
set filetype=binary
write whole.raw
.endc
.end
