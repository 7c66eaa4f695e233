code_shift bench: delay code held without VDD_CORE, then each code passed
* ----------------------------------------------------------------------------
* code_shift.sp    Code level shifters with and without VDD_CORE
* ----------------------------------------------------------------------------

.include ../cells/tx_code_shift.sp
.include ../cells/tx_fall_delay.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VDD_TX ramps first. VDD_CORE stays at 0 V until 100 ns, then ramps to the
* corner's core supply.

Vground     gnd_tx   0        0
Vtx_supply  vdd_tx   gnd_tx   PWL(0 0 10n {vdd_tx})
Vcore       vdd_core gnd_tx   PWL(0 0 100n 0 110n {vdd})

* ----------------------------------------------------------------------------
* Codes from the logic
* ----------------------------------------------------------------------------
* Standard cells on VDD_CORE drive the inputs, so they are at 0 V while
* VDD_CORE is absent. Codes 00, 01, 10, 11 and 00 follow from 150 ns, 50 ns
* apart.

Vcode1      code1_src gnd_tx  PWL(0 0 250n 0 250.1n {vdd} 350n {vdd} 350.1n 0)
Vcode0      code0_src gnd_tx  PWL(0 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0
+                                 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0)
Xlogic1     code1_core code1_src vdd_core gnd_tx sg13g2_buf_1
Xlogic0     code0_core code0_src vdd_core gnd_tx sg13g2_buf_1

* ----------------------------------------------------------------------------
* Shifters and their load
* ----------------------------------------------------------------------------

Xshift      code1_core code0_core code1 code0 vdd_core vdd_tx gnd_tx tx_code_shift
Xdelay      gnd_tx gnd_tx code1 code0 rev_p rev_n vdd_tx gnd_tx            tx_fall_delay

.control
save v(code1) v(code0) v(code1_core) v(code0_core) v(vdd_tx) v(vdd_core) i(vtx_supply)
tran 0.1n 400n 0 0.2n

* ----------------------------------------------------------------------------
* Output levels
* ----------------------------------------------------------------------------
* An output is wrong when it is outside 10 % of a rail at the end of a slot.
* The first slot is the code held while VDD_CORE is absent.

let level1 = v(code1) / (v(vdd_tx) + 1e-3)
let level0 = v(code0) / (v(vdd_tx) + 1e-3)
let errors = 0
let times = vector(6)
let times[0] = 95n
let times[1] = 195n
let times[2] = 245n
let times[3] = 295n
let times[4] = 345n
let times[5] = 395n
let want1 = vector(6)
let want1[0] = 0
let want1[1] = 0
let want1[2] = 0
let want1[3] = 1
let want1[4] = 1
let want1[5] = 0
let want0 = vector(6)
let want0[0] = 1
let want0[1] = 0
let want0[2] = 1
let want0[3] = 0
let want0[4] = 1
let want0[5] = 0
let slot = 0
while slot < 6
  let moment = times[slot]
  meas tran got1 find level1 at=$&moment
  meas tran got0 find level0 at=$&moment
  if abs(got1 - want1[slot]) > 0.1
    let errors = errors + 1
  end
  if abs(got0 - want0[slot]) > 0.1
    let errors = errors + 1
  end
  if slot = 0
    let held_errors = errors
  end
  let slot = slot + 1
end
print held_errors errors

* ----------------------------------------------------------------------------
* Delay
* ----------------------------------------------------------------------------
* Input at half VDD_CORE to output at half VDD_TX, worst of the six edges.

let core_half = v(vdd_core) / 2
let tx_half = v(vdd_tx) / 2
let in1 = v(code1_core) - core_half
let in0 = v(code0_core) - core_half
let out1 = v(code1) - tx_half
let out0 = v(code0) - tx_half
meas tran a1 when in1=0 rise=1 from=240n
meas tran b1 when out1=0 rise=1 from=240n
meas tran a2 when in1=0 fall=1 from=340n
meas tran b2 when out1=0 fall=1 from=340n
meas tran a3 when in0=0 rise=1 from=190n
meas tran b3 when out0=0 rise=1 from=190n
meas tran a4 when in0=0 fall=1 from=240n
meas tran b4 when out0=0 fall=1 from=240n
meas tran a5 when in0=0 rise=1 from=290n
meas tran b5 when out0=0 rise=1 from=290n
meas tran a6 when in0=0 fall=1 from=340n
meas tran b6 when out0=0 fall=1 from=340n
let worst = max(max(max(b1 - a1, b2 - a2), max(b3 - a3, b4 - a4)), max(b5 - a5, b6 - a6))
let delay_ns = 1e9 * worst
print delay_ns

* ----------------------------------------------------------------------------
* VDD_TX current with VDD_CORE up and static codes
* ----------------------------------------------------------------------------

meas tran idle_tx avg i(vtx_supply) from=360n to=395n
let idle_ua = -1e6 * idle_tx
print idle_ua
rusage time
.endc

.end
