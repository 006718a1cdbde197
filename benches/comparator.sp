Comparator decision time, offset, kickback and supply current

.option num_threads=1

* set the clock period and edges
.param per = {1e-6/fclk_mhz}
.param tsh = 5e-9
.param tedge = 100e-12
.csparam per_s = {per}
.csparam vdd_v = {vdd}

* set one differential input a cycle, changed 5 ns into reset
* With ramp = 1 the input steps by step about center to find the trip point.
* With test = 1 it is trim plus d0 to d8, 1 mV and 300 mV either way.
.param ramp = 1 center = 0 step = 1e-3
.param test = 0 trim = 0
.param d0 = -0.3 d1 = 1e-3 d2 = -1e-3 d3 = 1e-3 d4 = -1e-3
.param d5 = 0.3 d6 = -1e-3 d7 = -0.3 d8 = 1e-3
.param d9 = 0 d10 = 0 d11 = 0 d12 = 0
.param h0 = {(ramp*(center + step*(0 - 6)) + test*(trim + d0))/2}
.param h1 = {(ramp*(center + step*(1 - 6)) + test*(trim + d1))/2}
.param h2 = {(ramp*(center + step*(2 - 6)) + test*(trim + d2))/2}
.param h3 = {(ramp*(center + step*(3 - 6)) + test*(trim + d3))/2}
.param h4 = {(ramp*(center + step*(4 - 6)) + test*(trim + d4))/2}
.param h5 = {(ramp*(center + step*(5 - 6)) + test*(trim + d5))/2}
.param h6 = {(ramp*(center + step*(6 - 6)) + test*(trim + d6))/2}
.param h7 = {(ramp*(center + step*(7 - 6)) + test*(trim + d7))/2}
.param h8 = {(ramp*(center + step*(8 - 6)) + test*(trim + d8))/2}
.param h9 = {(ramp*(center + step*(9 - 6)) + test*(trim + d9))/2}
.param h10 = {(ramp*(center + step*(10 - 6)) + test*(trim + d10))/2}
.param h11 = {(ramp*(center + step*(11 - 6)) + test*(trim + d11))/2}
.param h12 = {(ramp*(center + step*(12 - 6)) + test*(trim + d12))/2}

* supply the comparator on its own
Vdut vdut 0 {vdd}
Vlogic vlogic 0 {vdd}

* drive each input from a residue stage input node
Vcm cm 0 0.6
Vhp srcp cm pwl(0 {h0} {1*per+tsh} {h0} {1*per+tsh+tedge} {h1} {2*per+tsh} {h1} {2*per+tsh+tedge} {h2} {3*per+tsh} {h2} {3*per+tsh+tedge} {h3} {4*per+tsh} {h3} {4*per+tsh+tedge} {h4} {5*per+tsh} {h4} {5*per+tsh+tedge} {h5} {6*per+tsh} {h5} {6*per+tsh+tedge} {h6} {7*per+tsh} {h6} {7*per+tsh+tedge} {h7} {8*per+tsh} {h7} {8*per+tsh+tedge} {h8} {9*per+tsh} {h8} {9*per+tsh+tedge} {h9} {10*per+tsh} {h9} {10*per+tsh+tedge} {h10} {11*per+tsh} {h10} {11*per+tsh+tedge} {h11} {12*per+tsh} {h11} {12*per+tsh+tedge} {h12})
Vhn cm srcn pwl(0 {h0} {1*per+tsh} {h0} {1*per+tsh+tedge} {h1} {2*per+tsh} {h1} {2*per+tsh+tedge} {h2} {3*per+tsh} {h2} {3*per+tsh+tedge} {h3} {4*per+tsh} {h3} {4*per+tsh+tedge} {h4} {5*per+tsh} {h4} {5*per+tsh+tedge} {h5} {6*per+tsh} {h5} {6*per+tsh+tedge} {h6} {7*per+tsh} {h6} {7*per+tsh+tedge} {h7} {8*per+tsh} {h7} {8*per+tsh+tedge} {h8} {9*per+tsh} {h8} {9*per+tsh+tedge} {h9} {10*per+tsh} {h9} {10*per+tsh+tedge} {h10} {11*per+tsh} {h10} {11*per+tsh+tedge} {h11} {12*per+tsh} {h11} {12*per+tsh+tedge} {h12})
Rsp srcp inp 2k
Csp inp 0 0.31p
Rsn srcn inn 2k
Csn inn 0 0.31p

* clock through a kit inverter, CLK rising at per/2 in each cycle
Vck ckin 0 pulse({vdd} 0 {per/2} {tedge} {tedge} {per/2 - tedge} {per})
Xck clk ckin vlogic 0 sg13g2_inv_4

* add the comparator
Xdut inp inn clk s sb done vdut 0 comparator

* load each output with its next stage
Cs s 0 20f
Csb sb 0 20f
Cdone done 0 20f
Xls ls s vlogic 0 sg13g2_inv_1
Xlsb lsb sb vlogic 0 sg13g2_inv_1
Xldone ldone done vlogic 0 sg13g2_inv_1

.control
set noaskquit

* keep figures in variables
* Each tran opens a new plot and leaves the vectors of the last one behind,
* so the period, supply and trip points are carried as variables.
set per = "$&per_s"
set vsup = "$&vdd_v"
save v(inp) v(inn) v(srcp) v(srcn) v(clk) v(s) v(sb) v(done) i(vdut)

* find the trip point, coarse ramp up, then fine ramps up and down
set center = 0
set stepv = 1e-3
set pass = 0
set misses = 0
repeat 3
  echo "comparator: ramp $pass, step $stepv V about $center V"
  alterparam ramp = 1
  alterparam test = 0
  alterparam center = $center
  alterparam step = $stepv
  reset
  let tstop = 13*$per
  tran 100p $&tstop
  let half = $vsup/2
  let center = $center
  let stepv = $stepv
  let first = 0
  let found = 0
  let trip = center + 6.5*stepv
  let k = 0
  while k lt 13
    let tk = (k + 1)*$per - 1e-9
    meas tran sk find v(s) at=$&tk
    let decision = sk gt half
    if k = 0
      let first = decision
    end
    let changed = abs(decision - first)
    if found = 0
      if changed gt 0.5
        let trip = center + stepv*(k - 6.5)
        let found = 1
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "comparator: no trip point within the ramp"
    let misses = $misses + 1
    set misses = "$&misses"
  end
  echo "comparator: trip point $&trip V"
  let pass = $pass
  if pass = 0
    set center = "$&trip"
    set stepv = 0.1e-3
  end
  if pass = 1
    set trip_up = "$&trip"
    set stepv = -0.1e-3
  end
  if pass = 2
    set trip_down = "$&trip"
  end
  let pass = pass + 1
  set pass = "$&pass"
end

* check decisions at 1 mV about the trip point and at 300 mV
let trip = ($trip_up + $trip_down)/2
set trip = "$&trip"
alterparam ramp = 0
alterparam test = 1
alterparam trim = $trip
reset
let tstop = 9.5*$per
* A 20 ps step moved t_decide_ns by 15 ps (1.5 %) at tt, so the coarser step is kept.
tran 50p $&tstop

let per = $per
let vsup = $vsup
let half = vsup/2
let trip = $trip

* measure each cycle, the kickback on 1 mV cycles only
let kb = abs(v(inp) - v(srcp))
let kbn = abs(v(inn) - v(srcn))
let kbd = abs(v(inp) - v(inn) - v(srcp) + v(srcn))
let wrong = 0
let done_errors = 0
let t_small = 0
let t_large = 0
let kick = 0
let kick_diff = 0
let k = 1
while k lt 9
  let tlo = k*per + per/2 - 1e-9
  let tend = (k + 1)*per - 0.5e-9
  let thold = (k + 1)*per + per/2 - 0.3e-9
  meas tran tc when v(clk)=$&half rise=1 td=$&tlo
  meas tran td when v(done)=$&half rise=1 td=$&tlo
  let tdec = td - tc
  meas tran vin find v(srcp) at=$&tc
  meas tran vinn find v(srcn) at=$&tc
  let vd = vin - vinn - trip
  let want = vd gt 0
  meas tran send find v(s) at=$&tend
  meas tran shold find v(s) at=$&thold
  meas tran sbend find v(sb) at=$&tend
  let errors = abs((send gt half) - want) + abs((shold gt half) - want) + abs((sbend lt half) - want)
  let wrong = wrong + errors

  * check DONE low before the edge, S and SB settled as it rises, no glitch
  let tpre = tc - 0.1e-9
  meas tran dpre find v(done) at=$&tpre
  meas tran sdone find v(s) at=$&td
  meas tran sbdone find v(sb) at=$&td
  let tafter = td + 0.1e-9
  meas tran dmin min v(done) from=$&tafter to=$&tend
  if dpre gt half
    let done_errors = done_errors + 1
  end
  if want
    if sdone lt 0.8*vsup
      let done_errors = done_errors + 1
    end
    if sbdone gt 0.2*vsup
      let done_errors = done_errors + 1
    end
  else
    if sdone gt 0.2*vsup
      let done_errors = done_errors + 1
    end
    if sbdone lt 0.8*vsup
      let done_errors = done_errors + 1
    end
  end
  if dmin lt half
    let done_errors = done_errors + 1
  end

  if abs(vd) lt 10e-3
    if tdec gt t_small
      let t_small = tdec
    end
    let tkick = (k + 1)*per + 4.5e-9
    meas tran kp max kb from=$&tlo to=$&tkick
    meas tran kn max kbn from=$&tlo to=$&tkick
    meas tran kd max kbd from=$&tlo to=$&tkick
    if kp gt kick
      let kick = kp
    end
    if kn gt kick
      let kick = kn
    end
    if kd gt kick_diff
      let kick_diff = kd
    end
  else
    if tdec gt t_large
      let t_large = tdec
    end
  end
  echo "comparator: cycle $&k input $&vd V, S $&send V, DONE after $&tdec s"
  let k = k + 1
end

* average the supply current and print the figures
let tfrom = per
let tto = 9*per
meas tran iavg avg i(Vdut) from=$&tfrom to=$&tto

let t_decide_ns = t_small*1e9
let t_decide_large_ns = t_large*1e9
let kickback_mv = kick*1e3
let kickback_diff_mv = kick_diff*1e3
let idd_ua = -iavg*1e6
let offset_mv = trip*1e3
let hysteresis_mv = ($trip_up - $trip_down)*1e3
echo "t_decide_ns = $&t_decide_ns"
echo "t_decide_large_ns = $&t_decide_large_ns"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "wrong_decisions = $&wrong"
echo "ramp_misses = $misses"
echo "done_errors = $&done_errors"
.endc

.end
