Carvolt front-end device stress from power-up

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/hvswitch.sp
.include $ROOT/circuits/holdcal.sp
.include $ROOT/circuits/carray.sp
.include $ROOT/circuits/dacdrv.sp
.include $ROOT/circuits/preamp.sp
.include $ROOT/circuits/latch.sp

* Timing
* Rising clock edges come at 10 ns + k * 62.5 ns, so R0 of conversion n lies at 10 ns + n * 1 us.
* Conversion 0 is reset, with HOLD and TOPRST high and TRACK low, as after power-up.
* Conversions 1 and 2 sample 0 V, then each level of the staircase holds for two conversions.
.param tclk=62.5n

* Supplies and reference, ramped from zero
VDD vdd 0 pwl(0 0 100n {vdd})
VREFS vref_src 0 pwl(0 0 100n {vref})
RREF vref_src vref_mid 10
LREF vref_mid vref 2n

* Input staircase
* Each step comes 400 ns before R0, while HOLD grounds BP and the switch is off.
VIN vin_src 0 pwl(0 0
+ 2610n 0 2630n 2.05
+ 4610n 2.05 4630n 4.1
+ 6610n 4.1 6630n 6.15
+ 8610n 6.15 8630n 8.19)
RIN vin_src vin 50

* Clock
VCLK clk_src 0 pulse(0 {vdd} 9.5n 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 50
XBCLK clk 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_4

* Control lines
* TOPRST from R15 to R4, HOLD from R5 to R0, TRACK from F0 to F4. CAL and the DAC inputs stay low.
VTOP toprst_src 0 pulse({vdd} 0 1259.5n 1n 1n 686.5n 1u)
VHOLD hold_src 0 pulse({vdd} 0 1009.5n 1n 1n 311.5n 1u)
VTRACK track_src 0 pulse(0 {vdd} 1040.75n 1n 1n 249n 1u)
XBTOP toprst_src 0 0 vdd vdd toprst sky130_fd_sc_hd__buf_2
XBHOLD hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
XBTRACK track_src 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
XBCAL 0 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
XBD 0 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
CWTRACK track 0 20f $ wire estimate, control route to the block
CWHOLD hold 0 20f $ wire estimate
CWTOP toprst 0 20f $ wire estimate
CWCAL cal 0 20f $ wire estimate
CWD d 0 40f $ wire estimate, ten DAC inputs

* Front end
XSW vin bp track clki vdd 0 hvswitch
XHC bp hold cal 0 holdcal
XARR x bp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt carray
XDRV x y b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt d d d d d d d d d d toprst clki vref vdd 0 dacdrv
XPRE x y outp outn vdd 0 preamp

* Latch as the preamp's load, held in reset
XLAT outp outn vdd q qb vdd 0 latch

.control
save b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bp bt cal clk clki d hold hold_src outn outp toprst toprst_src track track_src vdd vin vref x xbcal.a_27_47# xbclk.a_27_47# xbd.a_27_47# xbhold.a_27_47# xbtop.a_27_47# xbtrack.a_27_47# xdrv.boost xdrv.clkb xdrv.clkd xdrv.dn0 xdrv.dn1 xdrv.dn2 xdrv.dn3 xdrv.dn4 xdrv.dn5 xdrv.dn6 xdrv.dn7 xdrv.dn8 xdrv.dn9 xdrv.pumpa xdrv.pumpb xdrv.resetg xdrv.shift xdrv.shiftb xdrv.toprstb xpre.bias xpre.tail xsw.boost xsw.bottom xsw.charge xsw.delay_1 xsw.delay_2 xsw.delayed xsw.feed xsw.gate xsw.gate_mid xsw.lift xsw.off xsw.phase_a xsw.pump xsw.pump_a xsw.pump_b xsw.shift xsw.shift_b xsw.clock_b xsw.clock_d xsw.start xsw.start_b xsw.start_mid xsw.top xsw.track_b xsw.track_buf y i(VIN)
tran 1n 11010n

* The pairs below follow the device lists of the block files, so a device added to a block needs its own lines, and a renamed net voids the run.

* Gate to source and gate to body of every g5v0d10v5 device
let gate_pairs = vector(37)
* Switch
let gate_pairs[0] = vecmax(abs(v(bp)-v(xsw.gate)))
let gate_pairs[1] = vecmax(abs(v(vdd)-v(xsw.boost)))
let gate_pairs[2] = vecmax(abs(v(xsw.boost)-0))
let gate_pairs[3] = vecmax(abs(v(xsw.off)-0))
let gate_pairs[4] = vecmax(abs(v(xsw.lift)-v(xsw.top)))
let gate_pairs[5] = vecmax(abs(v(vdd)-v(xsw.gate_mid)))
let gate_pairs[6] = vecmax(abs(v(vdd)-0))
let gate_pairs[7] = vecmax(abs(v(xsw.start)-v(xsw.start_mid)))
let gate_pairs[8] = vecmax(abs(v(xsw.start)-0))
let gate_pairs[9] = vecmax(abs(v(vdd)-v(xsw.pump_b)))
let gate_pairs[10] = vecmax(abs(v(xsw.pump_b)-0))
let gate_pairs[11] = vecmax(abs(v(vdd)-v(xsw.pump_a)))
let gate_pairs[12] = vecmax(abs(v(xsw.pump_a)-0))
let gate_pairs[13] = vecmax(abs(v(xsw.pump_b)-v(xsw.pump_a)))
let gate_pairs[14] = vecmax(abs(v(xsw.phase_a)-0))
* Hold and calibration switches
let gate_pairs[15] = vecmax(abs(v(hold)-0))
let gate_pairs[16] = vecmax(abs(v(cal)-0))
* DAC drivers and reset switches
let gate_pairs[17] = vecmax(abs(v(vdd)-v(xdrv.pumpb)))
let gate_pairs[18] = vecmax(abs(v(xdrv.pumpb)-0))
let gate_pairs[19] = vecmax(abs(v(vdd)-v(xdrv.pumpa)))
let gate_pairs[20] = vecmax(abs(v(xdrv.pumpa)-0))
let gate_pairs[21] = vecmax(abs(v(xdrv.pumpa)-v(xdrv.pumpb)))
let gate_pairs[22] = vecmax(abs(v(xdrv.boost)-v(xdrv.pumpb)))
let gate_pairs[23] = vecmax(abs(v(xdrv.boost)-v(xdrv.pumpa)))
let gate_pairs[24] = vecmax(abs(v(toprst)-0))
let gate_pairs[25] = vecmax(abs(v(xdrv.toprstb)-0))
let gate_pairs[26] = vecmax(abs(v(xdrv.boost)-v(xdrv.shift)))
let gate_pairs[27] = vecmax(abs(v(xdrv.boost)-v(xdrv.shiftb)))
let gate_pairs[28] = vecmax(abs(v(xdrv.shiftb)-0))
let gate_pairs[29] = vecmax(abs(v(vref)-v(xdrv.resetg)))
let gate_pairs[30] = vecmax(abs(v(xdrv.resetg)-0))
let gate_pairs[31] = vecmax(abs(v(xsw.pump_b)-v(xsw.pump)))
let gate_pairs[32] = vecmax(abs(v(xsw.pump_a)-v(xsw.pump)))
let gate_pairs[33] = vecmax(abs(v(xsw.charge)-0))
let gate_pairs[34] = vecmax(abs(v(xsw.shift)-v(xsw.pump)))
let gate_pairs[35] = vecmax(abs(v(xsw.shift_b)-v(xsw.pump)))
let gate_pairs[36] = vecmax(abs(v(xsw.shift_b)-0))
let gate_v = vecmax(gate_pairs)

* Drain to source of every g5v0d10v5 device
let drain_pairs = vector(35)
* Switch
let drain_pairs[0] = vecmax(abs(v(bp)-v(vin)))
let drain_pairs[1] = vecmax(abs(v(vdd)-v(xsw.top)))
let drain_pairs[2] = vecmax(abs(v(xsw.bottom)-0))
let drain_pairs[3] = vecmax(abs(v(xsw.feed)-v(xsw.top)))
let drain_pairs[4] = vecmax(abs(v(xsw.lift)-v(xsw.top)))
let drain_pairs[5] = vecmax(abs(v(bp)-v(xsw.bottom)))
let drain_pairs[6] = vecmax(abs(v(bp)-v(xsw.lift)))
let drain_pairs[7] = vecmax(abs(v(xsw.gate)-v(xsw.gate_mid)))
let drain_pairs[8] = vecmax(abs(v(xsw.gate_mid)-0))
let drain_pairs[9] = vecmax(abs(v(xsw.lift)-v(xsw.start_mid)))
let drain_pairs[10] = vecmax(abs(v(bp)-v(xsw.start_mid)))
let drain_pairs[11] = vecmax(abs(v(vdd)-v(xsw.lift)))
let drain_pairs[12] = vecmax(abs(v(vdd)-v(xsw.pump_a)))
let drain_pairs[13] = vecmax(abs(v(vdd)-v(xsw.pump_b)))
let drain_pairs[14] = vecmax(abs(v(xsw.boost)-v(xsw.pump)))
let drain_pairs[15] = vecmax(abs(v(xsw.boost)-0))
* Hold and calibration switches
let drain_pairs[16] = vecmax(abs(v(bp)-0))
* DAC drivers and reset switches
let drain_pairs[17] = vecmax(abs(v(vdd)-v(xdrv.pumpa)))
let drain_pairs[18] = vecmax(abs(v(vdd)-v(xdrv.pumpb)))
let drain_pairs[19] = vecmax(abs(v(xdrv.boost)-v(xdrv.pumpa)))
let drain_pairs[20] = vecmax(abs(v(xdrv.boost)-v(xdrv.pumpb)))
let drain_pairs[21] = vecmax(abs(v(xdrv.shiftb)-0))
let drain_pairs[22] = vecmax(abs(v(xdrv.shift)-0))
let drain_pairs[23] = vecmax(abs(v(xdrv.boost)-v(xdrv.shiftb)))
let drain_pairs[24] = vecmax(abs(v(xdrv.boost)-v(xdrv.shift)))
let drain_pairs[25] = vecmax(abs(v(xdrv.boost)-v(xdrv.resetg)))
let drain_pairs[26] = vecmax(abs(v(xdrv.resetg)-0))
let drain_pairs[27] = vecmax(abs(v(vref)-v(x)))
let drain_pairs[28] = vecmax(abs(v(vref)-v(y)))
let drain_pairs[29] = vecmax(abs(v(xsw.pump)-v(xsw.pump_a)))
let drain_pairs[30] = vecmax(abs(v(xsw.pump)-v(xsw.pump_b)))
let drain_pairs[31] = vecmax(abs(v(xsw.shift_b)-0))
let drain_pairs[32] = vecmax(abs(v(xsw.shift)-0))
let drain_pairs[33] = vecmax(abs(v(xsw.shift_b)-v(xsw.pump)))
let drain_pairs[34] = vecmax(abs(v(xsw.shift)-v(xsw.pump)))
let drain_v = vecmax(drain_pairs)

* Every terminal pair of every 1.8 V device
let lv_pairs = vector(175)
* Switch
let lv_pairs[0] = vecmax(abs(v(track)-v(xsw.track_b)))
let lv_pairs[1] = vecmax(abs(v(xsw.track_b)-0))
let lv_pairs[2] = vecmax(abs(v(track)-0))
let lv_pairs[3] = vecmax(abs(v(vdd)-v(xsw.track_b)))
let lv_pairs[4] = vecmax(abs(v(track)-v(vdd)))
let lv_pairs[5] = vecmax(abs(v(xsw.track_b)-v(xsw.track_buf)))
let lv_pairs[6] = vecmax(abs(v(xsw.track_buf)-0))
let lv_pairs[7] = vecmax(abs(v(vdd)-v(xsw.track_buf)))
let lv_pairs[8] = vecmax(abs(v(xsw.delay_1)-v(xsw.track_b)))
let lv_pairs[9] = vecmax(abs(v(xsw.delay_1)-0))
let lv_pairs[10] = vecmax(abs(v(vdd)-v(xsw.delay_1)))
let lv_pairs[11] = vecmax(abs(v(xsw.delay_1)-v(xsw.delay_2)))
let lv_pairs[12] = vecmax(abs(v(xsw.delay_2)-0))
let lv_pairs[13] = vecmax(abs(v(vdd)-v(xsw.delay_2)))
let lv_pairs[14] = vecmax(abs(v(xsw.delay_2)-v(xsw.delayed)))
let lv_pairs[15] = vecmax(abs(v(xsw.delayed)-0))
let lv_pairs[16] = vecmax(abs(v(vdd)-v(xsw.delayed)))
let lv_pairs[17] = vecmax(abs(v(xsw.charge)-v(xsw.delayed)))
let lv_pairs[18] = vecmax(abs(v(xsw.charge)-0))
let lv_pairs[19] = vecmax(abs(v(vdd)-v(xsw.charge)))
let lv_pairs[20] = vecmax(abs(v(xsw.start_b)-v(xsw.track_buf)))
let lv_pairs[21] = vecmax(abs(v(xsw.start_b)-0))
let lv_pairs[22] = vecmax(abs(v(vdd)-v(xsw.start_b)))
let lv_pairs[23] = vecmax(abs(v(xsw.start)-v(xsw.start_b)))
let lv_pairs[24] = vecmax(abs(v(xsw.start)-0))
let lv_pairs[25] = vecmax(abs(v(vdd)-v(xsw.start)))
let lv_pairs[26] = vecmax(abs(v(xsw.off)-v(xsw.start)))
let lv_pairs[27] = vecmax(abs(v(xsw.off)-0))
let lv_pairs[28] = vecmax(abs(v(vdd)-v(xsw.off)))
let lv_pairs[29] = vecmax(abs(v(xsw.charge)-v(xsw.phase_a)))
let lv_pairs[30] = vecmax(abs(v(xsw.phase_a)-0))
let lv_pairs[31] = vecmax(abs(v(vdd)-v(xsw.phase_a)))
let lv_pairs[32] = vecmax(abs(v(clki)-v(xsw.clock_b)))
let lv_pairs[33] = vecmax(abs(v(xsw.clock_b)-0))
let lv_pairs[34] = vecmax(abs(v(vdd)-v(xsw.clock_b)))
* DAC drivers and reset switches
let lv_pairs[35] = vecmax(abs(v(d)-v(xdrv.dn9)))
let lv_pairs[36] = vecmax(abs(v(vdd)-v(xdrv.dn9)))
let lv_pairs[37] = vecmax(abs(v(d)-v(vdd)))
let lv_pairs[38] = vecmax(abs(v(xdrv.dn9)-0))
let lv_pairs[39] = vecmax(abs(v(d)-0))
let lv_pairs[40] = vecmax(abs(v(b9)-v(xdrv.dn9)))
let lv_pairs[41] = vecmax(abs(v(b9)-v(vref)))
let lv_pairs[42] = vecmax(abs(v(vref)-v(xdrv.dn9)))
let lv_pairs[43] = vecmax(abs(v(b9)-0))
let lv_pairs[44] = vecmax(abs(v(d)-v(xdrv.dn8)))
let lv_pairs[45] = vecmax(abs(v(vdd)-v(xdrv.dn8)))
let lv_pairs[46] = vecmax(abs(v(xdrv.dn8)-0))
let lv_pairs[47] = vecmax(abs(v(b8)-v(xdrv.dn8)))
let lv_pairs[48] = vecmax(abs(v(b8)-v(vref)))
let lv_pairs[49] = vecmax(abs(v(vref)-v(xdrv.dn8)))
let lv_pairs[50] = vecmax(abs(v(b8)-0))
let lv_pairs[51] = vecmax(abs(v(d)-v(xdrv.dn7)))
let lv_pairs[52] = vecmax(abs(v(vdd)-v(xdrv.dn7)))
let lv_pairs[53] = vecmax(abs(v(xdrv.dn7)-0))
let lv_pairs[54] = vecmax(abs(v(b7)-v(xdrv.dn7)))
let lv_pairs[55] = vecmax(abs(v(b7)-v(vref)))
let lv_pairs[56] = vecmax(abs(v(vref)-v(xdrv.dn7)))
let lv_pairs[57] = vecmax(abs(v(b7)-0))
let lv_pairs[58] = vecmax(abs(v(d)-v(xdrv.dn6)))
let lv_pairs[59] = vecmax(abs(v(vdd)-v(xdrv.dn6)))
let lv_pairs[60] = vecmax(abs(v(xdrv.dn6)-0))
let lv_pairs[61] = vecmax(abs(v(b6)-v(xdrv.dn6)))
let lv_pairs[62] = vecmax(abs(v(b6)-v(vref)))
let lv_pairs[63] = vecmax(abs(v(vref)-v(xdrv.dn6)))
let lv_pairs[64] = vecmax(abs(v(b6)-0))
let lv_pairs[65] = vecmax(abs(v(d)-v(xdrv.dn5)))
let lv_pairs[66] = vecmax(abs(v(vdd)-v(xdrv.dn5)))
let lv_pairs[67] = vecmax(abs(v(xdrv.dn5)-0))
let lv_pairs[68] = vecmax(abs(v(b5)-v(xdrv.dn5)))
let lv_pairs[69] = vecmax(abs(v(b5)-v(vref)))
let lv_pairs[70] = vecmax(abs(v(vref)-v(xdrv.dn5)))
let lv_pairs[71] = vecmax(abs(v(b5)-0))
let lv_pairs[72] = vecmax(abs(v(d)-v(xdrv.dn4)))
let lv_pairs[73] = vecmax(abs(v(vdd)-v(xdrv.dn4)))
let lv_pairs[74] = vecmax(abs(v(xdrv.dn4)-0))
let lv_pairs[75] = vecmax(abs(v(b4)-v(xdrv.dn4)))
let lv_pairs[76] = vecmax(abs(v(b4)-v(vref)))
let lv_pairs[77] = vecmax(abs(v(vref)-v(xdrv.dn4)))
let lv_pairs[78] = vecmax(abs(v(b4)-0))
let lv_pairs[79] = vecmax(abs(v(d)-v(xdrv.dn3)))
let lv_pairs[80] = vecmax(abs(v(vdd)-v(xdrv.dn3)))
let lv_pairs[81] = vecmax(abs(v(xdrv.dn3)-0))
let lv_pairs[82] = vecmax(abs(v(b3)-v(xdrv.dn3)))
let lv_pairs[83] = vecmax(abs(v(b3)-v(vref)))
let lv_pairs[84] = vecmax(abs(v(vref)-v(xdrv.dn3)))
let lv_pairs[85] = vecmax(abs(v(b3)-0))
let lv_pairs[86] = vecmax(abs(v(d)-v(xdrv.dn2)))
let lv_pairs[87] = vecmax(abs(v(vdd)-v(xdrv.dn2)))
let lv_pairs[88] = vecmax(abs(v(xdrv.dn2)-0))
let lv_pairs[89] = vecmax(abs(v(b2)-v(xdrv.dn2)))
let lv_pairs[90] = vecmax(abs(v(b2)-v(vref)))
let lv_pairs[91] = vecmax(abs(v(vref)-v(xdrv.dn2)))
let lv_pairs[92] = vecmax(abs(v(b2)-0))
let lv_pairs[93] = vecmax(abs(v(d)-v(xdrv.dn1)))
let lv_pairs[94] = vecmax(abs(v(vdd)-v(xdrv.dn1)))
let lv_pairs[95] = vecmax(abs(v(xdrv.dn1)-0))
let lv_pairs[96] = vecmax(abs(v(b1)-v(xdrv.dn1)))
let lv_pairs[97] = vecmax(abs(v(b1)-v(vref)))
let lv_pairs[98] = vecmax(abs(v(vref)-v(xdrv.dn1)))
let lv_pairs[99] = vecmax(abs(v(b1)-0))
let lv_pairs[100] = vecmax(abs(v(d)-v(xdrv.dn0)))
let lv_pairs[101] = vecmax(abs(v(vdd)-v(xdrv.dn0)))
let lv_pairs[102] = vecmax(abs(v(xdrv.dn0)-0))
let lv_pairs[103] = vecmax(abs(v(b0)-v(xdrv.dn0)))
let lv_pairs[104] = vecmax(abs(v(b0)-v(vref)))
let lv_pairs[105] = vecmax(abs(v(vref)-v(xdrv.dn0)))
let lv_pairs[106] = vecmax(abs(v(b0)-0))
let lv_pairs[107] = vecmax(abs(v(bt)-v(vdd)))
let lv_pairs[108] = vecmax(abs(v(bt)-v(vref)))
let lv_pairs[109] = vecmax(abs(v(vdd)-v(vref)))
let lv_pairs[110] = vecmax(abs(v(bt)-0))
let lv_pairs[111] = vecmax(abs(v(vdd)-0))
let lv_pairs[112] = vecmax(abs(v(clki)-v(xdrv.clkb)))
let lv_pairs[113] = vecmax(abs(v(vdd)-v(xdrv.clkb)))
let lv_pairs[114] = vecmax(abs(v(clki)-v(vdd)))
let lv_pairs[115] = vecmax(abs(v(xdrv.clkb)-0))
let lv_pairs[116] = vecmax(abs(v(clki)-0))
let lv_pairs[117] = vecmax(abs(v(xdrv.clkb)-v(xdrv.clkd)))
let lv_pairs[118] = vecmax(abs(v(vdd)-v(xdrv.clkd)))
let lv_pairs[119] = vecmax(abs(v(xdrv.clkd)-0))
let lv_pairs[120] = vecmax(abs(v(toprst)-v(xdrv.toprstb)))
let lv_pairs[121] = vecmax(abs(v(vdd)-v(xdrv.toprstb)))
let lv_pairs[122] = vecmax(abs(v(toprst)-v(vdd)))
let lv_pairs[123] = vecmax(abs(v(xdrv.toprstb)-0))
let lv_pairs[124] = vecmax(abs(v(toprst)-0))
* Preamplifier
let lv_pairs[125] = vecmax(abs(v(xpre.bias)-0))
let lv_pairs[126] = vecmax(abs(v(xpre.bias)-v(xpre.tail)))
let lv_pairs[127] = vecmax(abs(v(xpre.tail)-0))
let lv_pairs[128] = vecmax(abs(v(outn)-v(x)))
let lv_pairs[129] = vecmax(abs(v(outn)-v(xpre.tail)))
let lv_pairs[130] = vecmax(abs(v(outn)-0))
let lv_pairs[131] = vecmax(abs(v(x)-v(xpre.tail)))
let lv_pairs[132] = vecmax(abs(v(x)-0))
let lv_pairs[133] = vecmax(abs(v(outp)-v(y)))
let lv_pairs[134] = vecmax(abs(v(outp)-v(xpre.tail)))
let lv_pairs[135] = vecmax(abs(v(outp)-0))
let lv_pairs[136] = vecmax(abs(v(xpre.tail)-v(y)))
let lv_pairs[137] = vecmax(abs(v(y)-0))
* Control buffers
let lv_pairs[138] = vecmax(abs(v(track)-v(xbtrack.a_27_47#)))
let lv_pairs[139] = vecmax(abs(v(xbtrack.a_27_47#)-0))
let lv_pairs[140] = vecmax(abs(v(track_src)-v(xbtrack.a_27_47#)))
let lv_pairs[141] = vecmax(abs(v(vdd)-v(xbtrack.a_27_47#)))
let lv_pairs[142] = vecmax(abs(v(track_src)-v(vdd)))
let lv_pairs[143] = vecmax(abs(v(track_src)-0))
let lv_pairs[144] = vecmax(abs(v(hold)-v(xbhold.a_27_47#)))
let lv_pairs[145] = vecmax(abs(v(hold)-0))
let lv_pairs[146] = vecmax(abs(v(xbhold.a_27_47#)-0))
let lv_pairs[147] = vecmax(abs(v(hold_src)-v(xbhold.a_27_47#)))
let lv_pairs[148] = vecmax(abs(v(vdd)-v(xbhold.a_27_47#)))
let lv_pairs[149] = vecmax(abs(v(hold_src)-v(vdd)))
let lv_pairs[150] = vecmax(abs(v(hold)-v(vdd)))
let lv_pairs[151] = vecmax(abs(v(hold_src)-0))
let lv_pairs[152] = vecmax(abs(v(toprst)-v(xbtop.a_27_47#)))
let lv_pairs[153] = vecmax(abs(v(xbtop.a_27_47#)-0))
let lv_pairs[154] = vecmax(abs(v(toprst_src)-v(xbtop.a_27_47#)))
let lv_pairs[155] = vecmax(abs(v(vdd)-v(xbtop.a_27_47#)))
let lv_pairs[156] = vecmax(abs(v(toprst_src)-v(vdd)))
let lv_pairs[157] = vecmax(abs(v(toprst_src)-0))
let lv_pairs[158] = vecmax(abs(v(cal)-v(xbcal.a_27_47#)))
let lv_pairs[159] = vecmax(abs(v(cal)-0))
let lv_pairs[160] = vecmax(abs(v(xbcal.a_27_47#)-0))
let lv_pairs[161] = vecmax(abs(v(vdd)-v(xbcal.a_27_47#)))
let lv_pairs[162] = vecmax(abs(v(cal)-v(vdd)))
let lv_pairs[163] = vecmax(abs(v(d)-v(xbd.a_27_47#)))
let lv_pairs[164] = vecmax(abs(v(xbd.a_27_47#)-0))
let lv_pairs[165] = vecmax(abs(v(vdd)-v(xbd.a_27_47#)))
* Clock buffer
let lv_pairs[166] = vecmax(abs(v(vdd)-v(xbclk.a_27_47#)))
let lv_pairs[167] = vecmax(abs(v(clki)-v(xbclk.a_27_47#)))
let lv_pairs[168] = vecmax(abs(v(clk)-v(xbclk.a_27_47#)))
let lv_pairs[169] = vecmax(abs(v(clk)-v(vdd)))
let lv_pairs[170] = vecmax(abs(v(xbclk.a_27_47#)-0))
let lv_pairs[171] = vecmax(abs(v(clk)-0))
let lv_pairs[172] = vecmax(abs(v(xsw.clock_b)-v(xsw.clock_d)))
let lv_pairs[173] = vecmax(abs(v(xsw.clock_d)-0))
let lv_pairs[174] = vecmax(abs(v(vdd)-v(xsw.clock_d)))
let lv_device_v = vecmax(lv_pairs)

* BP and the pin at 8.19 V
let bp_min_v = vecmin(v(bp))
meas tran bp_f5_first find v(bp) at=9353.75n
meas tran bp_f5_second find v(bp) at=10353.75n
let bp_f5_v = bp_f5_first
if abs(bp_f5_second) > abs(bp_f5_first)
  let bp_f5_v = bp_f5_second
end
meas tran pin_avg avg i(VIN) from=9010n to=11010n
let pin_ua = -pin_avg*1e6

echo "gate_v = $&gate_v"
echo "drain_v = $&drain_v"
echo "lv_device_v = $&lv_device_v"
echo "bp_min_v = $&bp_min_v"
echo "bp_f5_v = $&bp_f5_v"
echo "pin_ua = $&pin_ua"
.endc
.end
