Breakpoint of a residue stage fed by a real stage

.include $ROOT/circuits/core.spice

.param tclk={1u/fclk_mhz}
.param tstop={19*tclk}
.param tchange={0.25*tclk}
.param tedge=1n

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock through 50 ohm, reset released in the first cycle
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {0.3*tclk} 0 {0.3*tclk+100p} {vdd})
Rrst rst_src rst_n 50
XCLK clk rst_n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vdd vss clock_gen

* bias and references as on chip
Ibias 0 ibias dc 10u
Rbias ibias 0 1meg
Cbias ibias 0 100f
XBIAS ibias ib1 ib2 ib3 ib4 vdd vss bias_gen
Vrefp refp_src 0 0.75625
Rrefp refp_src vrefp 100
Vrefn refn_src 0 0.44375
Rrefn refn_src vrefn 100
Vvcm vcm_src 0 0.6
Rvcm vcm_src vcm 100
XDCP vrefp vss cap_cmim w=80u l=80u
XDCN vrefn vss cap_cmim w=80u l=80u
XDCM vcm vss cap_cmim w=80u l=80u
XLB1 ib4 ib4 vdd vdd sg13_lv_pmos w=4u l=2u

* driver input, a staircase that walks its output across zero in steps of about 1 mV
* The driver's full scale is off by a few mV, so the walk covers -7 to +6 mV of its nominal output.
.param xd0={(0.3-7m)/1.96} dxd={1m/1.96}
Vdrp drp_src 0 pwl(0 {0.6+xd0/2}
+ {3*tclk+tchange} {0.6+(xd0+0*dxd)/2} {3*tclk+tchange+tedge} {0.6+(xd0+0*dxd)/2}
+ {4*tclk+tchange} {0.6+(xd0+0*dxd)/2} {4*tclk+tchange+tedge} {0.6+(xd0+1*dxd)/2}
+ {5*tclk+tchange} {0.6+(xd0+1*dxd)/2} {5*tclk+tchange+tedge} {0.6+(xd0+2*dxd)/2}
+ {6*tclk+tchange} {0.6+(xd0+2*dxd)/2} {6*tclk+tchange+tedge} {0.6+(xd0+3*dxd)/2}
+ {7*tclk+tchange} {0.6+(xd0+3*dxd)/2} {7*tclk+tchange+tedge} {0.6+(xd0+4*dxd)/2}
+ {8*tclk+tchange} {0.6+(xd0+4*dxd)/2} {8*tclk+tchange+tedge} {0.6+(xd0+5*dxd)/2}
+ {9*tclk+tchange} {0.6+(xd0+5*dxd)/2} {9*tclk+tchange+tedge} {0.6+(xd0+6*dxd)/2}
+ {10*tclk+tchange} {0.6+(xd0+6*dxd)/2} {10*tclk+tchange+tedge} {0.6+(xd0+7*dxd)/2}
+ {11*tclk+tchange} {0.6+(xd0+7*dxd)/2} {11*tclk+tchange+tedge} {0.6+(xd0+8*dxd)/2}
+ {12*tclk+tchange} {0.6+(xd0+8*dxd)/2} {12*tclk+tchange+tedge} {0.6+(xd0+9*dxd)/2}
+ {13*tclk+tchange} {0.6+(xd0+9*dxd)/2} {13*tclk+tchange+tedge} {0.6+(xd0+10*dxd)/2}
+ {14*tclk+tchange} {0.6+(xd0+10*dxd)/2} {14*tclk+tchange+tedge} {0.6+(xd0+11*dxd)/2}
+ {15*tclk+tchange} {0.6+(xd0+11*dxd)/2} {15*tclk+tchange+tedge} {0.6+(xd0+12*dxd)/2}
+ {16*tclk+tchange} {0.6+(xd0+12*dxd)/2} {16*tclk+tchange+tedge} {0.6+(xd0+13*dxd)/2})
Vdrn drn_src 0 pwl(0 {0.6-xd0/2}
+ {3*tclk+tchange} {0.6-(xd0+0*dxd)/2} {3*tclk+tchange+tedge} {0.6-(xd0+0*dxd)/2}
+ {4*tclk+tchange} {0.6-(xd0+0*dxd)/2} {4*tclk+tchange+tedge} {0.6-(xd0+1*dxd)/2}
+ {5*tclk+tchange} {0.6-(xd0+1*dxd)/2} {5*tclk+tchange+tedge} {0.6-(xd0+2*dxd)/2}
+ {6*tclk+tchange} {0.6-(xd0+2*dxd)/2} {6*tclk+tchange+tedge} {0.6-(xd0+3*dxd)/2}
+ {7*tclk+tchange} {0.6-(xd0+3*dxd)/2} {7*tclk+tchange+tedge} {0.6-(xd0+4*dxd)/2}
+ {8*tclk+tchange} {0.6-(xd0+4*dxd)/2} {8*tclk+tchange+tedge} {0.6-(xd0+5*dxd)/2}
+ {9*tclk+tchange} {0.6-(xd0+5*dxd)/2} {9*tclk+tchange+tedge} {0.6-(xd0+6*dxd)/2}
+ {10*tclk+tchange} {0.6-(xd0+6*dxd)/2} {10*tclk+tchange+tedge} {0.6-(xd0+7*dxd)/2}
+ {11*tclk+tchange} {0.6-(xd0+7*dxd)/2} {11*tclk+tchange+tedge} {0.6-(xd0+8*dxd)/2}
+ {12*tclk+tchange} {0.6-(xd0+8*dxd)/2} {12*tclk+tchange+tedge} {0.6-(xd0+9*dxd)/2}
+ {13*tclk+tchange} {0.6-(xd0+9*dxd)/2} {13*tclk+tchange+tedge} {0.6-(xd0+10*dxd)/2}
+ {14*tclk+tchange} {0.6-(xd0+10*dxd)/2} {14*tclk+tchange+tedge} {0.6-(xd0+11*dxd)/2}
+ {15*tclk+tchange} {0.6-(xd0+11*dxd)/2} {15*tclk+tchange+tedge} {0.6-(xd0+12*dxd)/2}
+ {16*tclk+tchange} {0.6-(xd0+12*dxd)/2} {16*tclk+tchange+tedge} {0.6-(xd0+13*dxd)/2})
Rdrp drp_src drp 1k
Rdrn drn_src drn 1k

* driver, stage under test and its load
XDRV drp drn inp inn vrefp vrefn vcm ib1 ph2 ph2b ph2e ph2eb ph1 ph1b vdd s0 s0b done0 vdd vss residue_stage
XDUT inp inn yp yn vrefp vrefn vcm ib2 ph1 ph1b ph1e ph1eb ph2 ph2b vdd s1 s1b done1 vdd vss residue_stage
XNXT yp yn zp zn vrefp vrefn vcm ib3 ph2 ph2b ph2e ph2eb ph1 ph1b vdd s2 s2b done2 vdd vss residue_stage
CZP zp vss 300f
CZN zn vss 300f

.tran 500p {tstop}
.options method=gear reltol=1e-4 num_threads=1
.control
save v(clk) v(ph1e) v(ph2e) v(inp) v(inn) v(yp) v(yn) v(s1) v(vrefp) v(vrefn)
run
set filetype=binary
write breakpoint.raw
.endc
.end
