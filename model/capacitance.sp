Carvolt model, capacitances on X and BP

* The switch's well junctions, written from its drawing, sit beside the extracted switch
.include $ROOT/circuits/hvswitch_wells.sp

* Array ports held by 0 V sources, whose currents give each group's capacitance to X
VBP bp 0 dc 4 ac 0
VB9 b9 0 0
VB8 b8 0 0
VB7 b7 0 0
VB6 b6 0 0
VB5 b5 0 0
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
VBT bt 0 0
VX x 0 dc {vref} ac 1
VY y 0 {vref}

* Supplies and static controls
* The reset switches and the sampling switch are off, HOLD is low and BP sits at mid-range.
VDD vdd 0 {vdd}
VREFS vref 0 {vref}
VIN vin 0 4
VLOW low 0 0
VLATCH lclk 0 {vdd}

* Array and every block that loads X or BP
XARR x bp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt 0 carray
XDRV x y n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 nt low low low low low low low low low low low low vref vdd 0 dacdrv
XPRE x y outp outn vdd 0 preamp
XLAT outp outn lclk q qb vdd 0 latch
XSW vin bp low low vdd 0 hvswitch
XSWWELLS vin bp 0 hvswitch_wells
XHC bp low low 0 holdcal

.control
* Drive X, then BP, at 1 MHz and take the imaginary part of each current
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let value = abs(imag(i(VX))) / omega
echo "c_total = $&value"
foreach port bp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt
  let value = abs(imag(i(V$port))) / omega
  echo "c_x_$port = $&value"
end

alter @VX[acmag] = 0
alter @VBP[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let value = abs(imag(i(VBP))) / omega
echo "c_bp = $&value"
.endc
.end
