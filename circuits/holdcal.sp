* Hold and calibration switches

.subckt holdcal BP HOLD CAL VSS

* Hold device
XMHOLD BP HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ takes BP from 8.19 V to within 2 mV in 9 ns at ss, under a third of the 31 ns hold window

* Calibration device
XMCAL BP CAL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ only holds a grounded BP

.ends holdcal
