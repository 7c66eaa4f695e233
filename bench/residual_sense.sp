residual_sense bench: offset and decision time of the residual comparator
* ----------------------------------------------------------------------------
* residual_sense.sp    Offset and decision time of tx_residual_sense
* ----------------------------------------------------------------------------

.include ../cells/tx_residual_sense.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param leg   = 0
.param start = -0.1
.param step  = 0.01
.param dip   = 1
.param fall  = 27n
.param high1 = {(1-2*leg)*step}
.param high2 = {(2*leg-1)*step}

* A near-balanced latch can stall the simulator ('timestep too small') after
* a reset between runs. Every node gets 1 GOhm to ground, far above every
* impedance here.
.option rshunt=1e9

* ----------------------------------------------------------------------------
* Supplies and leg
* ----------------------------------------------------------------------------
* leg 0 is a falling edge's case (level low, t1 and gp1), leg 1 a rising
* edge's (level high, t2 and gp2).

Vground     gnd_tx   0        0
Vtx_supply  vdd_tx   gnd_tx   PWL(0 0 5n {vdd_tx})
Vcore       vdd_core gnd_tx   PWL(0 0 5n {vdd})
Vlevel      level    gnd_tx   PWL(0 0 5n {leg*vdd_tx})

* ----------------------------------------------------------------------------
* Bridge nodes
* ----------------------------------------------------------------------------
* Each node is the freewheel current times the 12 Ohm freewheel path,
* behind that path, with the bridge drains on the node. The other leg
* carries the opposite input, so that a leak of the select would show as
* offset. The first strobe sets the decision from a large input of the
* opposite sign, the second decides the step.

Vsource1    source_1 gnd_tx   PWL(0 {(1-2*leg)*start} 20n {(1-2*leg)*start} 20.1n {high1}
+                                 {fall} {high1} {fall+0.1n} {(1-2*leg)*step})
Rpath1      source_1 t1       12
Cbridge1    t1       gnd_tx   5p
Vsource2    source_2 gnd_tx   PWL(0 {(2*leg-1)*start} 20n {(2*leg-1)*start} 20.1n {high2}
+                                 {fall} {high2} {fall+0.1n} {(2*leg-1)*step})
Rpath2      source_2 t2       12
Cbridge2    t2       gnd_tx   5p

* ----------------------------------------------------------------------------
* Bridge gates
* ----------------------------------------------------------------------------
* The drive PMOS's gate dips for 0.5 ns, then the reverse PMOS's for 0.3 ns,
* with 60 ps edges. gp1 reverses after a falling edge (leg 0), gp2 after a
* rising one.

.param drive_1   = {(1-leg)*vdd_tx}
.param reverse_1 = {leg*vdd_tx}
.param drive_2   = {leg*vdd_tx}
.param reverse_2 = {(1-leg)*vdd_tx}
.param second_1  = {dip*reverse_1+(1-dip)*vdd_tx}
.param second_2  = {dip*reverse_2+(1-dip)*vdd_tx}

Vgate1      gate_1   gnd_tx   PWL(0 0 5n {vdd_tx}
+                                 13.40n {vdd_tx}  13.46n {drive_1}   13.90n {drive_1}   13.96n {reverse_1}
+                                 14.20n {reverse_1} 14.26n {vdd_tx}
+                                 25.40n {vdd_tx}  25.46n {drive_1}   25.90n {drive_1}   25.96n {second_1}
+                                 26.20n {second_1}  26.26n {vdd_tx})
Rgate1      gate_1   gp1      50
Vgate2      gate_2   gnd_tx   PWL(0 0 5n {vdd_tx}
+                                 13.40n {vdd_tx}  13.46n {drive_2}   13.90n {drive_2}   13.96n {reverse_2}
+                                 14.20n {reverse_2} 14.26n {vdd_tx}
+                                 25.40n {vdd_tx}  25.46n {drive_2}   25.90n {drive_2}   25.96n {second_2}
+                                 26.20n {second_2}  26.26n {vdd_tx})
Rgate2      gate_2   gp2      50

* ----------------------------------------------------------------------------
* Comparator and the logic input it drives
* ----------------------------------------------------------------------------

Xsense      t1 t2 gp1 gp2 level residual vdd_core vdd_tx gnd_tx   tx_residual_sense
Xlogic      logic_in residual vdd_core gnd_tx                     sg13g2_buf_1

.control
save v(residual) v(gp1) v(gp2) v(vdd_core) v(vdd_tx) v(xsense.eval_n) i(vtx_supply)

* ----------------------------------------------------------------------------
* Threshold search
* ----------------------------------------------------------------------------
* Bisection of the step at which the decision changes, for each leg from
* each earlier decision. residual = 1 means the step is above the threshold.
* Every result is copied into a variable and the loop state kept in the
* const plot, because each tran makes a new current plot. The bounds are
* off centre so that no step is exactly zero, where the balanced latch
* stalls the simulator, and wider than the mismatch row's limit. Eight
* rounds resolve 0.94 mV.

setplot const
let thresholds = vector(4)
let starts = vector(2)
let starts[0] = -0.1
let starts[1] = 0.1
let search = 0
while search < 4
  let side = floor(search / 2)
  let from = starts[search - 2 * side]
  alterparam leg = $&side
  alterparam start = $&from
  let low = -0.1203
  let high = 0.1197
  let round = 0
  while round < 8
    let middle = (low + high) / 2
    alterparam step = $&middle
    reset
    tran 20p 31n 0 0.1n
    meas tran decided find v(residual) at=31n
    meas tran core find v(vdd_core) at=31n
    let above = decided - core / 2
    set above = "$&above"
    setplot const
    if $above > 0
      let high = middle
    else
      let low = middle
    end
    let round = round + 1
  end
  let thresholds[search] = (low + high) / 2
  let search = search + 1
end
let threshold_t1_from_low_mv = 1e3 * thresholds[0]
let threshold_t1_from_high_mv = 1e3 * thresholds[1]
let threshold_t2_from_low_mv = 1e3 * thresholds[2]
let threshold_t2_from_high_mv = 1e3 * thresholds[3]
let offset_mv = 1e3 * vecmax(abs(thresholds))
print threshold_t1_from_low_mv threshold_t1_from_high_mv
print threshold_t2_from_low_mv threshold_t2_from_high_mv offset_mv

* ----------------------------------------------------------------------------
* Decision time
* ----------------------------------------------------------------------------
* The reverse gate's rise at half VDD_TX to the output at half VDD_CORE, for
* a step 5 mV beyond each threshold. The pulse presets the drive direction,
* so only a reversed current moves the output, and a step of the drive
* direction must leave it high. The strobe delay runs to the latch's tail
* gate at half VDD_TX. The supply current still decays for over 10 ns
* after a window, so the idle current, taken 5 to 10 ns after it, reads
* somewhat high.

let times = vector(4)
let strobes = vector(4)
let idles = vector(4)
let held_errors = 0
let case = 0
while case < 4
  let side = floor(case / 2)
  let from = starts[case - 2 * side]
  let size = thresholds[case] - 0.05 * from
  alterparam leg = $&side
  alterparam start = $&from
  alterparam step = $&size
  reset
  tran 20p 40n 0 0.1n
  let level_gate = (1 - side) * v(gp1) + side * v(gp2) - v(vdd_tx) / 2
  let level_eval = v(xsense.eval_n) - v(vdd_tx) / 2
  let level_out = v(residual) - v(vdd_core) / 2
  meas tran reverse_end when level_gate=0 rise=1 from=26n
  meas tran strobe when level_eval=0 fall=1 from=26n
  meas tran idle avg i(vtx_supply) from=35n to=40n
  meas tran final find level_out at=34n
  if from gt 0
    meas tran answer when level_out=0 fall=1 from=26n
    let took = answer - reverse_end
  else
    let took = 0
  end
  let wrong = (from gt 0) * (final gt 0) + (from lt 0) * (final lt 0)
  let delay = strobe - reverse_end
  let drawn = -idle
  set took = "$&took"
  set delay = "$&delay"
  set drawn = "$&drawn"
  set wrong = "$&wrong"
  setplot const
  let held_errors = held_errors + $wrong
  let times[case] = $took
  let strobes[case] = $delay
  let idles[case] = $drawn
  let case = case + 1
end
let decision_ns = 1e9 * vecmax(times)
let strobe_ns = 1e9 * vecmax(strobes)
let idle_ua = 1e6 * vecmax(idles)
print decision_ns strobe_ns idle_ua

* ----------------------------------------------------------------------------
* Held decision
* ----------------------------------------------------------------------------
* From a reversed decision, on each leg: a pulse whose reverse gate never
* dips (no strobe) must read the drive direction, and a node that stays at
* 3 V for 0.15 ns after the reverse gate is back, then settles 20 mV into
* the reverse, must read reversed.

let case = 0
while case < 4
  let side = floor(case / 2)
  let kind = case - 2 * side
  alterparam leg = $&side
  alterparam start = -0.1
  alterparam step = -0.02
  alterparam dip = $&kind
  alterparam fall = 27n
  alterparam high1 = -0.02
  alterparam high2 = 0.02
  if side eq 1
    alterparam high1 = 0.02
    alterparam high2 = -0.02
  end
  if kind eq 1
    alterparam fall = 26.41n
    if side eq 0
      alterparam high1 = 3.0
    else
      alterparam high2 = 3.0
    end
  end
  reset
  tran 20p 36n 0 0.1n
  meas tran settled_out find v(residual) at=36n
  meas tran settled_core find v(vdd_core) at=36n
  let high_out = settled_out gt settled_core / 2
  let wrong = (kind eq 0) * (1 - high_out) + (kind eq 1) * high_out
  set wrong = "$&wrong"
  setplot const
  let held_errors = held_errors + $wrong
  let case = case + 1
end
print held_errors
rusage time
.endc

.end
