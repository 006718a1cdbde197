Clock generator, bias mirror and output logic

.param tper={1e-6/fclk_mhz}
.option num_threads=1

* supply
* The supply ramps up from zero because the operating point of the unreset output
* flops does not converge at ss_cold.
Vdd vdd 0 pwl(0 0 2n {vdd})

* clock and reset
Vclk clk_src 0 pulse(0 {vdd} {tper/4} 100p 100p {tper/2-100p} {tper})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {2.6*tper} 0 {2.6*tper+100p} {vdd} {7.3*tper} {vdd} {7.3*tper+100p} 0)
Rrst rst_src rst_n 50

* clock generator with switch gate loads
Xclock clk rst_n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vdd 0 clock_gen
Cph1 ph1 0 100f
Cph1b ph1b 0 100f
Cph1e ph1e 0 100f
Cph1eb ph1eb 0 100f
Cph2 ph2 0 100f
Cph2b ph2b 0 100f
Cph2e ph2e 0 100f
Cph2eb ph2eb 0 100f
Crst rst 0 50f
Crstb rstb 0 50f

* bias reference, stepped after the supply so the mirror starts from zero
Ibias 0 ibias pwl(0 0 {tper} 0 {tper+1n} 10u)
Rbias ibias 0 1meg
Cbias ibias 0 100f
Xbias ibias ib1a ib2a ib1b ib2b vdd 0 bias_gen

* OTA bias diodes, measured through zero-volt sources
XL1A d1a d1a vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XL2A d2a d2a vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XL1B d1b d1b vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XL2B d2b d2b vdd vdd sg13_lv_pmos w=4u l=1u ng=1
Vib1a d1a ib1a 0
Vib2a d2a ib2a 0
Vib1b d1b ib1b 0
Vib2b d2b ib2b 0

* comparator bits, stage 1 after CLK falls and stage 2 after CLK rises
Vs1a s1a_src 0 pulse(0 {vdd} {1.75*tper+3n} 100p 100p {tper-100p} {2*tper})
Vs1b s1b_src 0 pulse(0 {vdd} {1.75*tper+3n} 100p 100p {2*tper-100p} {4*tper})
Vs2a s2a_src 0 pulse(0 {vdd} {1.25*tper+3n} 100p 100p {3*tper-100p} {6*tper})
Vs2b s2b_src 0 pulse(0 {vdd} {2.25*tper+3n} 100p 100p {tper-100p} {2*tper})
Rs1a s1a_src s1a 500
Rs1b s1b_src s1b 500
Rs2a s2a_src s2a 500
Rs2b s2b_src s2b 500

* output logic, each output into a flip-flop
Xlogic s1a s2a s1b s2b clk rnd0 rnd1 rawa0 rawa1 rawb0 rawb1 vdd 0 out_logic
XFR0 qr0 qr0n clk rnd0 vdd vdd 0 sg13g2_dfrbp_1
XFR1 qr1 qr1n clk rnd1 vdd vdd 0 sg13g2_dfrbp_1
XFA0 qa0 qa0n clk rawa0 vdd vdd 0 sg13g2_dfrbp_1
XFA1 qa1 qa1n clk rawa1 vdd vdd 0 sg13g2_dfrbp_1
XFB0 qb0 qb0n clk rawb0 vdd vdd 0 sg13g2_dfrbp_1
XFB1 qb1 qb1n clk rawb1 vdd vdd 0 sg13g2_dfrbp_1

.save v(vdd) v(clk) v(rst_n) v(rst)
.save v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb)
.save v(s1a) v(s2a) v(s1b) v(s2b) v(rnd0) v(rnd1) v(rawa0) v(rawa1) v(rawb0) v(rawb1)
.save vib1a#branch vib2a#branch vib1b#branch vib2b#branch

.tran 50p {7.6*tper} 0 200p

.control
run
let h = vecmax(v(vdd)) / 2

* clock edges and period
meas tran tc1 when v(clk)=$&h rise=1
meas tran tc2 when v(clk)=$&h rise=2
let tper = tc2 - tc1

* nonoverlap gaps and leads, measured well after reset
let t0 = tc1 + 5 * tper
meas tran f1 when v(ph1)=$&h fall=1 td=$&t0
meas tran f2 when v(ph2)=$&h fall=1 td=$&t0
let w1 = f1 - tper / 4
let w2 = f2 - tper / 4
meas tran r2 when v(ph2)=$&h rise=1 td=$&w1
meas tran r1 when v(ph1)=$&h rise=1 td=$&w2
meas tran e1 when v(ph1e)=$&h fall=1 td=$&w1
meas tran e2 when v(ph2e)=$&h fall=1 td=$&w2
let gap_a = r2 - f1
let gap_b = r1 - f2
let gap = 1e9 * ((gap_a + gap_b) / 2 - abs(gap_a - gap_b) / 2)
let lead_a = f1 - e1
let lead_b = f2 - e2
let lead = 1e9 * ((lead_a + lead_b) / 2 - abs(lead_a - lead_b) / 2)

* skew of each phase against its complement, both edges
let skew = 0
foreach phase ph1 ph1e ph2 ph2e
  meas tran pr when v($phase)=$&h rise=1 td=$&t0
  meas tran pf when v($phase)=$&h fall=1 td=$&t0
  let wr = pr - tper / 4
  let wf = pf - tper / 4
  meas tran cf when v({$phase}b)=$&h fall=1 td=$&wr
  meas tran cr when v({$phase}b)=$&h rise=1 td=$&wf
  let sr = abs(pr - cf)
  let sf = abs(pf - cr)
  let skew = (skew + sr) / 2 + abs(skew - sr) / 2
  let skew = (skew + sf) / 2 + abs(skew - sf) / 2
end
let skew = 1e12 * skew

* reset release, counted in rising clock edges
meas tran trel when v(rst_n)=$&h rise=1
meas tran trst when v(rst)=$&h fall=1 td=$&trel
let reset_cycles = floor((trst - tc1) / tper) - ceil((trel - tc1) / tper) + 1

* asynchronous reset assertion
meas tran tassert when v(rst_n)=$&h fall=1 td=$&trst
meas tran tset when v(rst)=$&h rise=1 td=$&trst
let reset_assert = 1e9 * (tset - tassert)

* mirror currents over one period after start-up
let ta = tc1 + 5 * tper
let tb = tc1 + 6 * tper
meas tran ib1a avg i(vib1a) from=$&ta to=$&tb
meas tran ib2a avg i(vib2a) from=$&ta to=$&tb
meas tran ib1b avg i(vib1b) from=$&ta to=$&tb
meas tran ib2b avg i(vib2b) from=$&ta to=$&tb

* bias start-up, from the IBIAS step to 90 % of the final current
let tstep = tc1 + 0.75 * tper
let i90 = 0.9 * ib1a
meas tran tup when i(vib1a)=$&i90 rise=1 td=$&tstep
let bias_start = 1e9 * (tup - tstep)

* output bits against the inputs that each flop sampled
linearize v(s1a) v(s2a) v(s1b) v(s2b) v(rnd0) v(rnd1) v(rawa0) v(rawa1) v(rawb0) v(rawb1)
let dt = time[1] - time[0]
let errors = 0
let k = 1
while k <= 5
  let edge = tran1.tc1 + k * tran1.tper
  let is1 = floor((edge - 2e-9) / dt)
  let is2 = floor((edge - tran1.tper / 2 - 2e-9) / dt)
  let iout = floor((edge + tran1.tper / 2) / dt)
  let a1 = v(s1a)[is1] gt tran1.h
  let b1 = v(s1b)[is1] gt tran1.h
  let a2 = v(s2a)[is2] gt tran1.h
  let b2 = v(s2b)[is2] gt tran1.h
  let errors = errors + abs((v(rawa0)[iout] gt tran1.h) - a1)
  let errors = errors + abs((v(rawb0)[iout] gt tran1.h) - b1)
  let errors = errors + abs((v(rawa1)[iout] gt tran1.h) - a2)
  let errors = errors + abs((v(rawb1)[iout] gt tran1.h) - b2)
  let errors = errors + abs((v(rnd0)[iout] gt tran1.h) - abs(a1 - b1))
  let errors = errors + abs((v(rnd1)[iout] gt tran1.h) - abs(a2 - b2))
  let k = k + 1
end
setplot tran1

* figures
let ib1a = 1e6 * ib1a
let ib2a = 1e6 * ib2a
let ib1b = 1e6 * ib1b
let ib2b = 1e6 * ib2b
echo "gap_ns = $&gap"
echo "lead_ns = $&lead"
echo "skew_ps = $&skew"
echo "ib_ua = $&ib1a"
echo "ib_ua = $&ib2a"
echo "ib_ua = $&ib1b"
echo "ib_ua = $&ib2b"
echo "bias_start_ns = $&bias_start"
echo "reset_cycles = $&reset_cycles"
echo "reset_assert_ns = $&reset_assert"
echo "logic_errors = $&tran2.errors"
.endc

.end
