* Carvolt top level

.subckt carvolt VIN VREF CLK RST_N DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CALIBRATING VDD VSS

* Clock and reset buffers
XCLK1 CLK VSS VSS VDD VDD CLKA sky130_fd_sc_hd__clkbuf_2
XCLK2 CLKA VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_4
XRST RST_N VSS VSS VDD VDD RSTI sky130_fd_sc_hd__buf_1

* Controller
* The controller runs in Icarus through d_cosim, and the model card carvolt_ctrl comes from the testbench,
* because only the testbench knows where the compiled controller lies.
ACTRLIN [CLKI RSTI COMPI] [clk_d rst_d comp_d] carvolt_logic_in
ACTRL [clk_d rst_d comp_d] [dac0_d dac1_d dac2_d dac3_d dac4_d dac5_d dac6_d dac7_d dac8_d dac9_d toprst_d hold_d track_d cal_d latch_en_d dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d done_d calibrating_d] carvolt_ctrl
ACTRLOUT [dac0_d dac1_d dac2_d dac3_d dac4_d dac5_d dac6_d dac7_d dac8_d dac9_d toprst_d hold_d track_d cal_d latch_en_d dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d done_d calibrating_d] [DACL0 DACL1 DACL2 DACL3 DACL4 DACL5 DACL6 DACL7 DACL8 DACL9 TOPRSTL HOLDL TRACKL CALL LATCHENL DOUTL0 DOUTL1 DOUTL2 DOUTL3 DOUTL4 DOUTL5 DOUTL6 DOUTL7 DOUTL8 DOUTL9 DONEL CALIBRATINGL] carvolt_logic_out
* One threshold, because a crossing through an unknown state would give Icarus two rising edges
.model carvolt_logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model carvolt_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=0.3n t_fall=0.3n)

* Control line buffers
XBD9 DACL9 VSS VSS VDD VDD D9 sky130_fd_sc_hd__buf_2
XBD8 DACL8 VSS VSS VDD VDD D8 sky130_fd_sc_hd__buf_2
XBD7 DACL7 VSS VSS VDD VDD D7 sky130_fd_sc_hd__buf_2
XBD6 DACL6 VSS VSS VDD VDD D6 sky130_fd_sc_hd__buf_2
XBD5 DACL5 VSS VSS VDD VDD D5 sky130_fd_sc_hd__buf_2
XBD4 DACL4 VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_2
XBD3 DACL3 VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_2
XBD2 DACL2 VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_2
XBD1 DACL1 VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_2
XBD0 DACL0 VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_2
XBTOP TOPRSTL VSS VSS VDD VDD TOPRST sky130_fd_sc_hd__buf_2
XBHOLD HOLDL VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
XBTRACK TRACKL VSS VSS VDD VDD TRACK sky130_fd_sc_hd__buf_2
XBCAL CALL VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2

* Latch clock, low only while enabled and CLK is low
XLCLK CLKI LATCHENL VSS VSS VDD VDD LCLK sky130_fd_sc_hd__nand2b_1

* Output buffers
XBO9 DOUTL9 VSS VSS VDD VDD DOUT9 sky130_fd_sc_hd__buf_1
XBO8 DOUTL8 VSS VSS VDD VDD DOUT8 sky130_fd_sc_hd__buf_1
XBO7 DOUTL7 VSS VSS VDD VDD DOUT7 sky130_fd_sc_hd__buf_1
XBO6 DOUTL6 VSS VSS VDD VDD DOUT6 sky130_fd_sc_hd__buf_1
XBO5 DOUTL5 VSS VSS VDD VDD DOUT5 sky130_fd_sc_hd__buf_1
XBO4 DOUTL4 VSS VSS VDD VDD DOUT4 sky130_fd_sc_hd__buf_1
XBO3 DOUTL3 VSS VSS VDD VDD DOUT3 sky130_fd_sc_hd__buf_1
XBO2 DOUTL2 VSS VSS VDD VDD DOUT2 sky130_fd_sc_hd__buf_1
XBO1 DOUTL1 VSS VSS VDD VDD DOUT1 sky130_fd_sc_hd__buf_1
XBO0 DOUTL0 VSS VSS VDD VDD DOUT0 sky130_fd_sc_hd__buf_1
XBDONE DONEL VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_1
XBCALIB CALIBRATINGL VSS VSS VDD VDD CALIBRATING sky130_fd_sc_hd__buf_1

* Analog core
XSW VIN BP TRACK CLKI VDD VSS hvswitch
XSWWELLS VIN BP VSS hvswitch_wells
XHC BP HOLD CAL VSS holdcal
XARR X BP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT VSS carray
XDRV X Y B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 TOPRST CLKI VREF VDD VSS dacdrv
XPRE X Y OUTP OUTN VDD VSS preamp
XLAT OUTP OUTN LCLK Q QB VDD VSS latch
XBCOMP Q VSS VSS VDD VDD COMPI sky130_fd_sc_hd__buf_1

* Wires between the blocks
* Every block is drawn and extracted, but the top level is not, so each wire that joins two blocks
* carries an estimate of its capacitance to ground, from its length in the plan's floor plan on the
* metal named. The coupling of X to the bottom-plate lines, which moves the DAC weights, is not estimated.
CWX X VSS 20f $ top plate from the array's X bus to the preamp and the reset switch, about 100 um of m4
CWY Y VSS 20f $ dummy node from dacdrv to the preamp, matched to X
CWBP BP VSS 5f $ switch to the array's BP bus and the hold pair, abutted, about 20 um of m3
CWB9 B9 VSS 5f $ bottom-plate line from dacdrv to the array, about 40 um of m3 at the buses' pitch
CWB8 B8 VSS 5f $ as B9
CWB7 B7 VSS 5f $ as B9
CWB6 B6 VSS 5f $ as B9
CWB5 B5 VSS 5f $ as B9
CWB4 B4 VSS 5f $ as B9
CWB3 B3 VSS 5f $ as B9
CWB2 B2 VSS 5f $ as B9
CWB1 B1 VSS 5f $ as B9
CWB0 B0 VSS 5f $ as B9
CWBT BT VSS 5f $ as B9
CWOUTP OUTP VSS 3f $ preamp to latch, abutted, about 20 um of m2
CWOUTN OUTN VSS 3f $ as OUTP
CWTRACK TRACK VSS 20f $ control buffer to its block, about 100 um of m2
CWHOLD HOLD VSS 20f $ as TRACK
CWTOP TOPRST VSS 20f $ as TRACK
CWCAL CAL VSS 20f $ as TRACK
CWCLK CLKI VSS 20f $ clock buffer to the switch, dacdrv and the latch clock gate
CWD9 D9 VSS 5f $ DAC line buffer to dacdrv, about 20 um of m2
CWD8 D8 VSS 5f $ as D9
CWD7 D7 VSS 5f $ as D9
CWD6 D6 VSS 5f $ as D9
CWD5 D5 VSS 5f $ as D9
CWD4 D4 VSS 5f $ as D9
CWD3 D3 VSS 5f $ as D9
CWD2 D2 VSS 5f $ as D9
CWD1 D1 VSS 5f $ as D9
CWD0 D0 VSS 5f $ as D9
CWLCLK LCLK VSS 5f $ latch clock gate to the latch
CWCOMP Q VSS 5f $ latch output to its buffer

.ends carvolt
