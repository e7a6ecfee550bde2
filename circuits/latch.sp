* Comparator latch

.subckt latch INP INN CLK Q QB VDD VSS

* Clock inverter
XMCLKP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak on purpose, a slower evaluation edge lets the tail draw current while the resets release
XMCLKN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of XMCLKP for a centred trip point

* StrongARM tail and input pair
XMTAIL TAIL CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ wide enough that the pair, not the tail, sets the integration current
XMINP INTP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 0.3 um channel for matching, the preamp gain divides what is left
XMINN INTN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matched to XMINP

* Cross-coupled pairs
XMREGNP REGP REGN INTP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length for fast regeneration
XMREGNN REGN REGP INTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMREGNP
XMREGPP REGP REGN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length for fast regeneration
XMREGPN REGN REGP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMREGPP

* Reset devices
XMRSTP REGP CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and 1 um long, so the reset edge takes about 1 ns and kicks the preamp outputs less past VDD
XMRSTN REGN CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRSTP
XMRSTIP INTP CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the integration node so no decision carries over, as slowly as XMRSTP
XMRSTIN INTN CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRSTIP

* Node capacitors
* The clock edge that starts an evaluation lifted the bare nodes 0.2 V above VDD at ff, so each
* node carries 9 fF. The larger charge also lowers the latch noise and costs about 1 uA.
XCINTP INTP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ smallest MIM unit, 9.2 fF
XCINTN INTN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matched to XCINTP
XCREGP REGP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ smallest MIM unit, 9.2 fF
XCREGN REGN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matched to XCREGP

* Decision inverters
XMSETP SET REGP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gives both regeneration nodes the same load whatever the stored state, to avoid hysteresis
XMSETN SET REGP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of XMSETP for a centred trip point
XMRESETP RESET REGN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMSETP
XMRESETN RESET REGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMSETN

* SR latch
XMQPA QMID QBI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small NOR, it only holds the state
XMQPB QI RESET QMID VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the pulsed input next to the output, so the inner node stays on VDD while the state holds
XMQNA QI RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls QI low as soon as RESET rises
XMQNB QI QBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMQNA
XMQBPA QBMID QI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMQPA
XMQBPB QBI SET QBMID VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMQPB
XMQBNA QBI SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XMQNA
XMQBNB QBI QI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XMQNB

* Output buffers
XMOUTPP Q QBI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a standard-cell input and its wire in under 1 ns
XMOUTPN Q QBI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XMOUTPP for a centred trip point
XMOUTNP QB QI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMOUTPP
XMOUTNN QB QI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMOUTPN

.ends latch
