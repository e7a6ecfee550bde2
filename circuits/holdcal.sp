* Hold and calibration switches

.subckt holdcal BP HOLD CAL VSS

* Hold device
XMHOLD BP HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=15.8 ps=15.8 $ settles 1.6 pF from 8.19 V in a few ns at ss

* Calibration device
XMCAL BP CAL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ only holds a grounded BP

.ends holdcal
