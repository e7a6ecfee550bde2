Hold switch settling from full scale into the array

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/holdcal.sp
.include $ROOT/circuits/carray.sp

* Supply
VDD vdd 0 {vdd}

* HOLD rises at R5, 10 ns in, through the control-line buffer
VHOLD hold_src 0 pulse(0 {vdd} 9.5n 1n 1n 200n 400n)
RHOLD hold_src hold_in 50
XBHOLD hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* Switch pair on the array, bottom plates at ground and CAL off
XHC bp hold 0 0 holdcal
XARR x bp 0 0 0 0 0 0 0 0 0 0 0 0 carray

* The switch has just left BP at full scale, and X floats at VREF since R4
.ic v(bp)=8.19 v(x)={vref}

.control
set wr_singlescale
set wr_vecnames
save hold bp x vdd
tran 10p 80n
wrdata hold_settling.txt hold bp x vdd
.endc
.end
