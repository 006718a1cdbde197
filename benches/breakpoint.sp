Breakpoint of a residue stage fed by a real stage

.include $ROOT/circuits/core.spice

.param tclk={1u/fclk_mhz}
.param tstop={14.2*tclk}
.param tchange={0.25*tclk}
.param tedge=1n

* supply
* The supply ramps up from zero, because flip-flops without a reset have no unique
* operating point and a failed one leaves them metastable.
Vdd vdd 0 pwl(0 0 2n {vdd})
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

* driver input, set each cycle by a successive-approximation search on the decision
* The search starts 8 mV either side of the driver's nominal zero crossing, so it covers
* the comparator's offset plus the driver's own full-scale error.
.param xdlo={(0.3-8m)/1.96} xdhi={(0.3+8m)/1.96}
.csparam tclk={1u/fclk_mhz}
.csparam vddv={vdd}
.csparam xdlo={(0.3-8m)/1.96}
.csparam xdhi={(0.3+8m)/1.96}
Vdrp drp_src 0 dc {0.6+(xdlo+xdhi)/4}
Vdrn drn_src 0 dc {0.6-(xdlo+xdhi)/4}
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

* stop after each decision, before the driver samples again
let steps = 9
let cycle = 2
while cycle < 4 + steps
  let stoptime = (cycle + 0.6) * tclk
  stop when time = $&stoptime
  let cycle = cycle + 1
end
run

* halve the interval on each decision
let low = xdlo
let high = xdhi
let step = 0
while step < steps
  let decision = v(s1)[length(v(s1)) - 1]
  let middle = (low + high) / 2
  if decision gt vddv / 2
    let high = middle
  else
    let low = middle
  end
  let middle = (low + high) / 2
  let positive = 0.6 + middle / 2
  let negative = 0.6 - middle / 2
  alter vdrp dc = $&positive
  alter vdrn dc = $&negative
  resume
  let step = step + 1
end

* read the output offset 2 mV either side of the trip point, clear of slow decisions
let middle = (low + high) / 2
foreach side 1 -1
  let offset = middle + $side * 2m / 1.96
  let positive = 0.6 + offset / 2
  let negative = 0.6 - offset / 2
  alter vdrp dc = $&positive
  alter vdrn dc = $&negative
  resume
end
set filetype=binary
write breakpoint.raw
.endc
.end
