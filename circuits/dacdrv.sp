* DAC drivers, reset switches and VREF decoupling

.subckt dacdrv X Y B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 TOPRST CLK VREF VDD VSS

* Bottom-plate drivers
* Each bit has a VDD predriver and an inverter powered from VREF, so a high D puts its group on VREF.
* The VREF inverters sit in an n-well on VREF, which keeps the lvt PMOS free of body effect at ss.
* At R15 bits 9 to 7 pull DN up through a poly resistor alone, so these groups start to fall a few
* ns after their D input, once the X reset switch conducts, and take about 4 ns. Falling at once,
* they would drag X down at 2 V/ns and pull BP and the groups held low below ground. While TOPRST
* is low a second pull-up bypasses the resistor, so a rejected trial falls as fast as the next
* trial rises and X does not overshoot. Bits 6 to 0 carry 127 units and fall at once.

* Bit 9
XPD9 SP9 D9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, so its channel charge stays off DN9
XRP9 SP9 DN9 VSS sky130_fd_pr__res_high_po_0p35 l=140 $ about 130 kOhm into 60 fF, so B9 starts to fall about 5 ns after D9 at tt
XND9 DN9 D9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls DN9 down at once, so a trial still rises fast
XPF9 SF9 D9 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass of the resistor in the search
XPG9 DN9 TOPRST SF9 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while TOPRST is high, so the DAC reset keeps the slow fall
XPB9 B9 DN9 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ tau near 2 ns at ss with the array's plate parasitics
XNB9 B9 DN9 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full VDD drive, tau under 1 ns

* Bit 8
XPD8 SP8 D8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 9
XRP8 SP8 DN8 VSS sky130_fd_pr__res_high_po_0p35 l=140 $ as bit 9, half the load, so B8 falls a little earlier
XND8 DN8 D8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPF8 SF8 D8 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 9
XPG8 DN8 TOPRST SF8 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 9
XPB8 B8 DN8 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ half of bit 9, same tau
XNB8 B8 DN8 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of bit 9

* Bit 7
XPD7 SP7 D7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 9
XRP7 SP7 DN7 VSS sky130_fd_pr__res_high_po_0p35 l=140 $ as bit 9, a quarter of the load, still after the switch conducts
XND7 DN7 D7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPF7 SF7 D7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 9
XPG7 DN7 TOPRST SF7 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 9
XPB7 B7 DN7 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ scaled with the group
XNB7 B7 DN7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the group

* Bit 6
XPD6 DN6 D6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND6 DN6 D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6 B6 DN6 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ scaled with the group
XNB6 B6 DN6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with the group

* Bit 5
XPD5 DN5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND5 DN5 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5 B5 DN5 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.363 as=0.363 pd=3.08 ps=3.08 $ scaled with the group
XNB5 B5 DN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width

* Bits 4 to 0
XPD4 DN4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4 DN4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4 B4 DN4 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ minimum size does for 16 units
XNB4 B4 DN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
XPD3 DN3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3 DN3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB3 B3 DN3 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ minimum size
XNB3 B3 DN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
XPD2 DN2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2 DN2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB2 B2 DN2 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ minimum size
XNB2 B2 DN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
XPD1 DN1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND1 DN1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB1 B1 DN1 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ minimum size
XNB1 B1 DN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
XPD0 DN0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND0 DN0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB0 B0 DN0 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ minimum size
XNB0 B0 DN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width

* Terminating unit driver
* A copy of the bit 0 inverter with its input high, so BT sees the same driver as B0.
XPBT BT VDD VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ matches bit 0, held off
XNBT BT VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches bit 0, held on

* Reset gate supply
* The switch gate needs about 2 VDD already during reset, when TOPRST stands still, so a
* cross-coupled doubler clocked by CLK keeps BOOST charged from power-up on.
XPC1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 0.46 pF of pump plate in about 2 ns
XNC1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPC2 CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the first stage
XNC2 CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCPA PUMPA CLKD sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1 mult=1 $ 0.46 pF, as large as the reservoir so BOOST starts in about 0.5 us
XCPB PUMPB CLKB sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1 mult=1 $ matches PUMPA
XNPA PUMPA PUMPB VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ refills PUMPA to VDD while PUMPB is high
XNPB PUMPB PUMPA VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ refills PUMPB to VDD
XPOA BOOST PUMPB PUMPA BOOST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ passes PUMPA to BOOST when it is high
XPOB BOOST PUMPA PUMPB BOOST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ passes PUMPB to BOOST when it is high
XCBO BOOST VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1 mult=1 $ 0.46 pF reservoir, five times the gate line

* Reset gate level shifter
XPT1 TOPRSTB TOPRST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement for the shifter
XNT1 TOPRSTB TOPRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNLA SHIFTB TOPRST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8 ps=8 $ overpowers the 1 um PMOS at ss with only VDD on its gate
XNLB SHIFT TOPRSTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8 ps=8 $ same
XPLA SHIFTB SHIFT BOOST BOOST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ weak cross-coupled load
XPLB SHIFT SHIFTB BOOST BOOST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ weak cross-coupled load
XPGO RESETG SHIFTB BOOST BOOST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ charges the gate line in about 1 ns
XNGO RESETG SHIFTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ discharges the gate line in about 1 ns

* Reset switches
* Boosted thick-oxide NMOS with its body on ground. Off, its gate and body sit below X however high X swings.
XMRX X RESETG VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=3.5 as=4.5 pd=24 ps=27 $ under 0.6 kOhm at ss and -40 C near VREF
XMRY Y RESETG VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 nf=2 ad=1.6 as=1.6 pd=10 ps=10 $ X switch scaled by 4 pF / 11 pF, so injection steps match

* Dummy capacitor
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=33 m=2 mult=2 $ 4.0 pF, sampled noise 32 uV at 27 C

* VREF decoupling
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=20 mult=20 $ 100 pF with the 10 Ohm source gives the 1 ns damped network

.ends dacdrv
