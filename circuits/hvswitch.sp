* High-voltage bootstrapped switch

.subckt hvswitch VIN BP TRACK CLK VDD VSS

* Sampling device
* Its isolated p-well on BP sits in a deep n-well on VIN. The well junctions are in hvswitch_wells.
* well XMS p-well BP deep n-well VIN
XMS VIN gate BP BP sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.3 ps=52.3 $ about 140 ohm at 8.19 V, ss, 1.62 V, -40 C

* Boost capacitor
XCB top bottom sky130_fd_pr__cap_mim_m3_1 w=34 l=34 m=2 mult=2 $ 4.7 pF, about 40 times the gate node

* Top-plate charge
XMCHARGE top boost VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.2 ps=16.2 $ refills Cb within the hold time from a weak 2 VDD gate

* Bottom-plate ground
XMBOTTOM bottom off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.2 ps=16.2 $ brings both plates down well inside the charge delay

* Top plate to gate
XMLIFT feed lift top top sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ only carries the gate current that the resistor allows
XMCLAMP top top lift top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the lift node under the top plate while the plates fall
XRGATE feed gate VSS sky130_fd_pr__res_high_po_0p35 l=160 $ about 150 kohm, BP rises under 0.2 V/ns at ff

* Devices in the BP well
* The turn-off device, the bottom-plate switch and the lift follower share a p-well on BP over a deep n-well on BP,
* because the gate rides on them and an n+ diffusion in the sampling well would collect from the pin.
* well XMBP p-well BP deep n-well BP
* well XMFOLLOW p-well BP deep n-well BP
* well XMOFF p-well BP deep n-well BP
XMBP bottom gate BP BP sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries only the island's parasitic charge
XMFOLLOW lift gate BP BP sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the lift node on BP once BP passes VDD

* Turn-off device
* A diode-connected NMOS, drain and gate on BP, source on the gate net. Its channel and its source junction
* both drag BP down with the gate, and Magic extracts it at its drawn size, which a well diode is not.
XMOFF BP BP gate BP sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as strong as the lower pull-down, so the gate stack and not this device sets the turn-off rate

* Gate pull-down stack
XMGATEHIGH gate VDD gate_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.2 ps=16.2 $ splits VIN + VDD with the lower device
XMGATELOW gate_mid off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ with the diode, takes BP from 8.19 V to 2 V in 6 to 13 ns after F4, no faster, to spare the DAC drivers

* Start of the boost
* The devices meet at start_mid, so no gate sees more than VDD when lift, the bottom plate and BP are high.
* The bottom plate is held at BP from the start phase on, because otherwise the gate charges from the
* floating plates, which sag 0.5 V onto the bottom plate's junctions and starve the lift device at ss and -40 C.
XMSTARTLIFT lift start start_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, lift is a gate node
XMSTARTBP BP start start_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches its partner
XMSTARTBOTTOM bottom start start_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the gate's first charge, tens of fC in a few ns

* Lift release
XMRELEASE lift boost VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, lift is a gate node

* Boost supply
* The top-plate charge device needs about 2 VDD on its gate before the first sample, and TRACK
* stands still through reset and calibration, so a doubler clocked by CLK keeps PUMP charged.
XPCLK1 clock_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 0.2 pF of pump plate in about 2 ns
XNCLK1 clock_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPCLK2 clock_d clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the first stage
XNCLK2 clock_d clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCPUMPA pump_a clock_d sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1 $ 0.2 pF, refills the reservoir within about 10 cycles
XCPUMPB pump_b clock_b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1 $ matches pump_a
XMPUMPA pump_a pump_b VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills pump_a to VDD while pump_b is high
XMPUMPB pump_b pump_a VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills pump_b to VDD
XMOUTA pump pump_b pump_a pump sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes pump_a to the reservoir when it is high
XMOUTB pump pump_a pump_b pump sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes pump_b to the reservoir when it is high
XCPUMP pump VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1 mult=1 $ 0.46 pF reservoir, ten times the boost line and gates

* Boost line
* A level shifter puts PUMP on the boost line while charge is high.
XMSHIFTA shift_b charge VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8 ps=8 $ overpowers the 1 um PMOS at ss with only VDD on its gate
XMSHIFTB shift phase_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8 ps=8 $ same
XMLOADA shift_b shift pump pump sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ weak cross-coupled load
XMLOADB shift shift_b pump pump sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ weak cross-coupled load
XMBOOSTUP boost shift_b pump pump sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges 20 fF in about 1 ns
XMBOOSTDOWN boost shift_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges the boost line in about 1 ns

* Phase logic
XNTRACK track_b TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum load on TRACK
XPTRACK track_b TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNBUF track_buf track_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loads track_b, which slows its edge and damps the kick from TRACK
XPBUF track_buf track_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Charge delay
* Charge falls about 1 ns after TRACK rises but rises only after the gate, BP and both plates are down,
* because the boost line must not lift the release device while the top plate is still high.
* Each stage has one weak device for the slow edge, and its large gate capacitor keeps the Miller kick small.
XNDELAY1 delay_1 track_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, slow edge
XPDELAY1 delay_1 track_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edge
XCDELAY1 VSS delay_1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 pF gate capacitor
XNDELAY2 delay_2 delay_1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edge
XPDELAY2 delay_2 delay_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak, slow edge
XCDELAY2 VDD delay_2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 pF gate capacitor on VDD
XNDELAY3 delayed delay_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ squares up the slow edge
XPDELAY3 delayed delay_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNCHARGE charge delayed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPCHARGE charge delayed VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Start delay
* Start rises 2 to 5 ns after TRACK, once charge and the boost line are down, and falls at once.
* The gate and the bottom plate are released only when start rises, so neither floats while the boost line falls.
XNSTARTD start_b track_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, slow edge
XPSTARTD start_b track_buf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edge
XCSTART VDD start_b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 pF gate capacitor on VDD
XNSTART start start_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPSTART start start_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNOFF off start VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 25 fF of HV gates
XPOFF off start VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 25 fF of HV gates

* Charge complement
XNPHASEA phase_a charge VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one shifter gate
XPPHASEA phase_a charge VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends hvswitch
