Carvolt front-end device stress from power-up

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/hvswitch.sp
.include $ROOT/circuits/hvswitch_wells.sp
.include $ROOT/circuits/holdcal.sp
.include $ROOT/circuits/carray.sp
.include $ROOT/circuits/dacdrv.sp
.include $ROOT/circuits/preamp.sp
.include $ROOT/circuits/latch.sp
.include $ROOT/benches/stress_stimulus.sp

* Timing
* Rising clock edges come at 10 ns + k * 62.5 ns, so R0 of conversion n lies at 10 ns + n * 1 us.
* Conversion 0 is reset and conversion 1 a calibration. The input then climbs through 2.05, 4.1,
* 6.15 and 8.19 V (twice) and ends with 7.8 V and 0.2 V, so the DAC resets after the full-scale code
* and after a code with weak groups left low, and a low sample follows a high one. The control lines
* carry the codes of these levels with the controller's timing, as scripts/stimulus.tcl writes them.
.param tclk=62.5n

* Supplies and reference, ramped from zero
VDD vdd 0 pwl(0 0 100n {vdd})
VREFS vref_src 0 pwl(0 0 100n {vref})
RREF vref_src vref_mid 10
LREF vref_mid vref 2n

* Input through the pin's source impedance
RIN vin_src vin 50

* Clock
VCLK clk_src 0 pulse(0 {vdd} 9.5n 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 50
XBCLK clk 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_4

* Control line buffers, as in the top level
XBTOP toprst_src 0 0 vdd vdd toprst sky130_fd_sc_hd__buf_2
XBHOLD hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
XBTRACK track_src 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
XBCAL cal_src 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
XBD9 d9_src 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
XBD8 d8_src 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
XBD7 d7_src 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
XBD6 d6_src 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
XBD5 d5_src 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
XBD4 d4_src 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
XBD3 d3_src 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
XBD2 d2_src 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
XBD1 d1_src 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
XBD0 d0_src 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
XBLATCH latch_src 0 0 vdd vdd latch_en sky130_fd_sc_hd__buf_1
CWTRACK track 0 20f $ wire estimate, control route to the block
CWHOLD hold 0 20f $ wire estimate
CWTOP toprst 0 20f $ wire estimate
CWCAL cal 0 20f $ wire estimate
CWD9 d9 0 5f $ wire estimate, DAC input
CWD8 d8 0 5f $ wire estimate
CWD7 d7 0 5f $ wire estimate
CWD6 d6 0 5f $ wire estimate
CWD5 d5 0 5f $ wire estimate
CWD4 d4 0 5f $ wire estimate
CWD3 d3 0 5f $ wire estimate
CWD2 d2 0 5f $ wire estimate
CWD1 d1 0 5f $ wire estimate
CWD0 d0 0 5f $ wire estimate

* Front end
XSW vin bp track clki vdd 0 hvswitch
XSWWELLS vin bp 0 hvswitch_wells
XHC bp hold cal 0 holdcal
XARR x bp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt 0 carray
XDRV x y b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 toprst clki vref vdd 0 dacdrv
XPRE x y outp outn vdd 0 preamp

* Comparator, clocked from F5 to F14 as in a conversion
XLCLK clki latch_en 0 0 vdd vdd lclk sky130_fd_sc_hd__nand2b_1
XLAT outp outn lclk q qb vdd 0 latch
XBCOMP q 0 0 vdd vdd comp sky130_fd_sc_hd__buf_1
CWCOMP comp 0 5f $ wire estimate, to the logic bridge

.control
* Take the device pairs from the netlist as ngspice expanded it
shell rm -f stress_netlist.txt stress_save.ngs stress_measure.ngs stress_values.txt
listing expand > stress_netlist.txt
shell tclsh $ROOT/scripts/stress.tcl prepare .
source stress_save.ngs
save $stress_nodes x y bp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt i(VIN)
tran 1n 9010n

* Measure every device pair for the post script
source stress_measure.ngs

* Find the lowest BP and bottom plate
meas tran bp_min_v min v(bp)
let plate_min = 10
set plate_worst = none
foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt
  meas tran low_$plate min v($plate)
  if low_$plate < plate_min
    let plate_min = low_$plate
    set plate_worst = $plate
  end
end
echo "bottom_plate_min_v = $&plate_min"
echo "lowest bottom plate: $plate_worst"

* Read the residue on X 2 ns before R15
* It stays within about 1 LSB (1 mV) while the driven codes are the ones the input asks for.
let residue = v(x) - v(y)
foreach n 1 2 3 4 5 6 7 8
  let residue_time = $n * 1u + 945.5n
  meas tran residue_$n find residue at=$&residue_time
end

* Read BP at F5 and the pin current at 8.19 V
meas tran bp_f5_first find v(bp) at=5353.75n
meas tran bp_f5_second find v(bp) at=6353.75n
let bp_f5_v = bp_f5_first
if abs(bp_f5_second) > abs(bp_f5_first)
  let bp_f5_v = bp_f5_second
end
meas tran pin_avg avg i(VIN) from=5010n to=6010n
let pin_ua = -pin_avg*1e6

echo "bp_f5_v = $&bp_f5_v"
echo "pin_ua = $&pin_ua"
.endc
.end
