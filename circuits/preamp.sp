* Comparator preamplifier

.subckt preamp INP INN OUTP OUTN VDD VSS

* Bias reference
XRBIAS VDD BIAS VSS sky130_fd_pr__res_high_po w=1 l=315 $ about 10 uA at tt, same poly as the loads so their drop tracks VDD minus one Vgs
XMREF BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of the tail, long channel for mirror accuracy

* Tail
XMTAIL TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4:1 mirror, about 40 uA, still saturated at 0.44 V at ss -40 C

* Input pair
XMINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ near weak inversion for gain, 40 um2 for under 1 mV offset sigma
XMINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to XMINP

* Loads
XRLOADP VDD OUTP VSS sky130_fd_pr__res_high_po w=1 l=90 $ about 29 kOhm, gain 8 at 1.62 V and 105 C
XRLOADN VDD OUTN VSS sky130_fd_pr__res_high_po w=1 l=90 $ matched to XRLOADP, 90 um2 keeps its share of the offset near 0.2 mV

* Dummies, drawn at the ends of the pair row, the mirror row and the loads
XDPAIR TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ one finger at each end of the pair, both strips on TAIL
XDBIAS BIAS VSS BIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beside the reference, both strips on BIAS
XDTAIL VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beside the tail
XDLOAD VSS VSS VSS sky130_fd_pr__res_high_po w=2 l=90 $ two 1 um strips, one outside each load

* Bandwidth limit
XCLIMIT OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF across the outputs cuts the noise band, tau 2 to 2.8 ns so a full-scale trial settles in 25 ns

.ends preamp
