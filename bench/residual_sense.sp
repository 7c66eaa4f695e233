residual_sense bench: offset and decision time of the residual comparator
* ----------------------------------------------------------------------------
* residual_sense.sp    Offset and decision time of tx_residual_sense
* ----------------------------------------------------------------------------

.include ../cells/tx_residual_sense.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param start = 50m
.param step = 0

* A near-balanced latch can stall the simulator at the sensed node
* ('timestep too small') after a reset between runs. Every node gets 1 GOhm
* to ground, far above every impedance here, which clears the stall at the
* four corners but not in every mismatch sample.
.option rshunt=1e9

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vground     gnd_tx   0        0
Vtx_supply  vdd_tx   gnd_tx   PWL(0 0 10n {vdd_tx})
Vcore       vdd_core gnd_tx   PWL(0 0 10n {vdd})

* ----------------------------------------------------------------------------
* Sensed node and strobes
* ----------------------------------------------------------------------------
* The first strobe at 30 ns sets the decision from a large input of the
* opposite sign, the second at 50 ns decides the step. The low-side switch
* is about 1.5 Ohm, and the node carries about 3 pF of switch drains.

Vsource     source   gnd_tx   PWL(0 {start} 40n {start} 40.1n {step})
Rswitch     source   sense    1.5
Cbridge     sense    gnd_tx   3p

Vrev        rev_source gnd_tx PWL(0 0 29.5n 0 29.6n {vdd_tx} 30n {vdd_tx} 30.1n 0
+                                 49.5n 0 49.6n {vdd_tx} 50n {vdd_tx} 50.1n 0)
Rrev        rev_source rev    500

* ----------------------------------------------------------------------------
* Comparator and the logic input it drives
* ----------------------------------------------------------------------------

Xsense      sense rev residual vdd_core vdd_tx gnd_tx   tx_residual_sense
Xlogic      logic_in residual vdd_core gnd_tx           sg13g2_buf_1

.control
save v(residual) v(rev) v(vdd_core) v(vdd_tx)

* ----------------------------------------------------------------------------
* Threshold search
* ----------------------------------------------------------------------------
* Bisection of the step at which the decision changes, once from each
* earlier decision. residual = 1 means the step is below the threshold.
* Every result is copied into a variable and the loop state kept in the
* const plot, because each tran makes a new current plot. The bounds are
* off centre so that no step is exactly zero, where the balanced latch
* stalls the simulator.

setplot const
let thresholds = vector(2)
let starts = vector(2)
let starts[0] = 0.1
let starts[1] = -0.1
let search = 0
while search < 2
  let low = -0.0403
  let high = 0.0397
  let round = 0
  let from = starts[search]
  alterparam start = $&from
  while round < 9
    let middle = (low + high) / 2
    alterparam step = $&middle
    reset
    tran 20p 58n 0 0.1n
    meas tran decided find v(residual) at=58n
    meas tran core find v(vdd_core) at=58n
    let above = decided - core / 2
    set above = "$&above"
    setplot const
    if $above > 0
      let low = middle
    else
      let high = middle
    end
    let round = round + 1
  end
  let thresholds[search] = (low + high) / 2
  let search = search + 1
end
let threshold_from_low_mv = 1e3 * thresholds[0]
let threshold_from_high_mv = 1e3 * thresholds[1]
let offset_mv = 1e3 * max(abs(thresholds[0]), abs(thresholds[1]))
print threshold_from_low_mv threshold_from_high_mv offset_mv

* ----------------------------------------------------------------------------
* Decision time
* ----------------------------------------------------------------------------
* End of the strobe at half VDD_TX to the output at half VDD_CORE, for a
* step 5 mV beyond each threshold, from the opposite decision.

let steps = vector(2)
let steps[0] = thresholds[0] - 0.005
let steps[1] = thresholds[1] + 0.005
let froms = vector(2)
let froms[0] = 0.1
let froms[1] = -0.1
let times = vector(2)
let case = 0
while case < 2
  let size = steps[case]
  let from = froms[case]
  alterparam start = $&from
  alterparam step = $&size
  reset
  tran 20p 58n 0 0.1n
  let level_rev = v(rev) - v(vdd_tx) / 2
  let level_out = v(residual) - v(vdd_core) / 2
  meas tran strobe when level_rev=0 fall=1 from=49n
  meas tran answer when level_out=0 cross=1 from=49n
  let took = answer - strobe
  set took = "$&took"
  setplot const
  let times[case] = $took
  let case = case + 1
end
let decision_ns = 1e9 * max(times[0], times[1])
print decision_ns
rusage time
.endc

.end
