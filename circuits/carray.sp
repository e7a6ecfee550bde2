* Sampling and DAC capacitor array

.subckt carray X BP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT VSS

* Unit cell is cap_mim_m3_1 2 um x 2 um (9.2 fF, 0.22 % sigma). Top plates (c0) are X.
* Every group sets mult equal to m, so that its mismatch draw has the group's sigma.
* VSS ties the substrate under the array through a tap ring and reaches no device. In the extracted
* netlist it takes every wire's capacitance to the substrate.

* Sampling capacitor
XCS X BP sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=150 mult=150 $ 150 units set the 8.192 V full scale from a 1.2 V reference

* Binary DAC
XC9 X B9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512 mult=512 $ MSB group
XC8 X B8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=256 mult=256
XC7 X B7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=128 mult=128
XC6 X B6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64 mult=64 $ also the calibration pedestal
XC5 X B5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 mult=32
XC4 X B4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16
XC3 X B3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
XC2 X B2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4
XC1 X B1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XC0 X B0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1 $ LSB
XCT X BT sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1 $ terminating unit, makes the DAC 1,024 units

* Dummies, both plates on one net
* The top ring and ten spare places hold X, so the X lines can cross them. The side rings hold B8,
* the net of the outer columns, and each unit of the bottom ring holds the net of the unit above it.
XDX X X sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=49 mult=49 $ top ring of 39 and 10 spare places
XD9 B9 B9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16 $ bottom ring
XD8 B8 B8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=74 mult=74 $ side rings of 33 and bottom ring
XD7 B7 B7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4 $ bottom ring
XD6 B6 B6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2 $ bottom ring
XDS BP BP sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4 $ bottom ring
XD4 B4 B4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1 $ bottom ring
XD0 B0 B0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1 $ bottom ring
XDT BT BT sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1 $ bottom ring

.ends carray
