Latch decision time on a small input
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/latch.sp

* Supply
VDD vdd 0 {vdd}

* System clock at 16 MHz, falling edges at 41.25 ns + k * 62.5 ns, gated by the kit NAND as in the core
VCLK clk_src 0 pulse({vdd} 0 40.75n 1n 1n 30.25n 62.5n)
RCLK clk_src clk 50
XLCLK clk vdd 0 0 vdd vdd lclk sky130_fd_sc_hd__nand2b_1

* Preamp outputs at their common mode, -2 mV, then +2 mV, then -2 mV, each step in a reset phase
* The 29 kOhm loads and the 20 fF across the outputs are the preamp's own.
.param common={vdd - 0.58}
VINP inp_src 0 pwl(0 {common - 1m} 72n {common - 1m} 73n {common + 1m} 134.5n {common + 1m} 135.5n {common - 1m})
VINN inn_src 0 pwl(0 {common + 1m} 72n {common + 1m} 73n {common - 1m} 134.5n {common - 1m} 135.5n {common + 1m})
RINP inp_src inp 29k
RINN inn_src inn 29k
CIN inp inn 20f

* Latch, its decision taken by the comparator's output buffer
XLAT inp inn lclk q qb vdd 0 latch
XBCOMP q 0 0 vdd vdd comp sky130_fd_sc_hd__buf_1

.control
save clk q qb vdd
tran 10p 197n

* Measure each decision from the clock's falling edge, sentinels first
* A measure that fails keeps its old value, so each starts from a time that fails the checks.
let half_v = v(vdd)[0] / 2
set half = $&half_v
let fall_2 = 1
let fall_3 = 1
let rise_q = 1
let rise_qb = 1
meas tran fall_2 when v(clk)=$half fall=2
meas tran fall_3 when v(clk)=$half fall=3
meas tran rise_q when v(q)=$half rise=1 td=100n
meas tran rise_qb when v(qb)=$half rise=1 td=160n

* Read the stored states just before each reset
let q_2 = 0
let qb_2 = 0
let q_3 = 0
let qb_3 = 0
meas tran q_2 find v(q) at=134n
meas tran qb_2 find v(qb) at=134n
meas tran q_3 find v(q) at=196n
meas tran qb_3 find v(qb) at=196n

* Check both decisions, each stored with the right sign and its output edge inside its own evaluation phase
* A decision that repeats the stored state gives no edge, so a wrong prime or a wrong decision both fail.
let decision_2 = (rise_q - fall_2) * 1e9
let decision_3 = (rise_qb - fall_3) * 1e9
let stored_2 = (q_2 gt half_v) and (qb_2 lt half_v)
let stored_3 = (qb_3 gt half_v) and (q_3 lt half_v)
let edge_2 = (fall_2 gt 100n) and (fall_2 lt 110n) and (rise_q gt fall_2) and (rise_q lt 134n)
let edge_3 = (fall_3 gt 160n) and (fall_3 lt 170n) and (rise_qb gt fall_3) and (rise_qb lt 196n)
echo "decision of +2 mV stored right $&stored_2, edge found $&edge_2, $&decision_2 ns"
echo "decision of -2 mV stored right $&stored_3, edge found $&edge_3, $&decision_3 ns"
if stored_2 and stored_3 and edge_2 and edge_3
  let slower = decision_2
  if decision_3 gt decision_2
    let slower = decision_3
  end
  echo "decision_ns = $&slower"
else
  echo "decision wrong or missing, printed as 1000 ns"
  echo "decision_ns = 1000"
end
.endc
.end
