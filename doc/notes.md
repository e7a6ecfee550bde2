# Design notes

Each note below records a design failure met while the first-cut circuits were built, with its cause and its fix. Every figure comes from the schematic in ngspice with the kit's models. Figures from the convert, stress and frontend benches come from `signoff sim` or `signoff run` on signoff/carvolt.toml. The others come from short block testbenches that are not kept in the project, named where they appear.

## Reset switch gate boosted only on TOPRST edges

The first reset-gate booster lifted its pump capacitor with TOPRST itself. TOPRST stands high through the whole reset, so the pump never saw an edge before the first calibration sample, and the gate line sat near VDD instead of 2 VDD (1.97 V at tt, 1.57 V at ss in a transient testbench of dacdrv and carray). The cause is that no static circuit can hold a node above VDD without a clock. The fix is a cross-coupled doubler clocked by CLK that keeps a small reservoir (BOOST) near 2 VDD from power-up, and a level shifter that switches the gate line between ground and BOOST with TOPRST. BOOST reaches 3.2 V at ss within 0.5 us of power-up, 3.55 V at tt and 3.9 V at ff. dacdrv gained a CLK port for it.

## Switch boost not ready for the first sample

The first switch design lifted the gate of its top-plate charge device with a pump driven from TRACK. TRACK stands low through reset and the four calibration conversions, so Cb was never charged before the first normal sample. In the convert bench at tt (signoff sim, schematic) the first level, 7.8 V, read code 1 while the four later levels were within 0.5 LSB. The fix is the same as for the reset switches: a doubler clocked by CLK keeps a small reservoir near 2 VDD, and a level shifter puts it on the charge device's gate while the switch is off. hvswitch gained a CLK port. The same bench then read all five levels within 0.5 LSB.

## Transient stall in the well diodes

With their real areas, the kit's deep n-well and p-well diode models get a series resistance far below a milliohm in ngspice, and the convert bench crawled at the first sample of 5.9 V after 0.2 V (it had reached 6.88 us after 20 minutes). The well junctions now carry their zero-bias capacitance on the perimeter term with a token area, and the turn-off diode has no perimeter term. The convert bench then ran in 4.5 minutes at tt.

## Switch turn-on and turn-off

A delay capacitor was first wired with its gate on VSS, so it added only junction capacitance, and the charge phase began while the top plate was still near 4 V. The delays are now asymmetric inverters with gate capacitors, about 1 ns when TRACK rises and 5 to 25 ns when it falls.

NAND and NOR stacks in the phase logic left their inner nodes floating to -0.31 V and +2.3 V. The phase logic is now made of inverters alone.

With a 2.95 pF boost capacitor the gate kept only about 0.2 V of overdrive at ss and 8.19 V (transient testbench of the switch alone). The capacitor is now 4.7 pF and the sampling device 40 um wide.

The floating plates sagged at turn-on, the bottom plate to -0.5 V at ss. The gate and the bottom plate are now released only when the start phase rises.

A diode clamp on the lift node stalled the transient, and a g5v0d10v5 PMOS clamp replaces it.

When X falls by about 1 V in 3 ns at turn-off, the DAC bottom plates dip to -0.22 V. The lower gate pull-down was cut from 10 um to 6 um, which did not remove the dips. They stay within the -0.3 V that the stress bench holds BP to, but the bottom plates are not held to it yet.

## Overshoot on 1.8 V devices at 1.98 V

The stress bench finds up to 2.25 V between two terminals of a 1.8 V device at ff (2.24 V at -40 C, 2.25 V at 105 C), against the project's limit of 1.98 V. Every fast CMOS edge overshoots the rail: the dacdrv clock inverters that drive the 0.46 pF pump plates and the bit inverters of B6 to B9 reach about 2.2 V, the kit's buf_2 control buffers 2.17 V, the switch's own phase inverters 2.16 V, and the preamp's OUTN 2.12 V. The benches feed VDD from an ideal source. This row is open in the pending list.

## Double clock edges through the logic bridge

The first top level gave the d_cosim bridge separate low and high thresholds. A clock edge that crossed the band between them passed through the unknown state, which Icarus counts as a second rising edge, so the controller ran short conversions at random. The bridge now has one threshold at VDD/2.

## PMOS reset switch leaks when X rises above VDD

With a pfet_01v8_lvt reset switch sized for 0.6 kOhm at ss and -40 C, X reaches 1.70 V in the MSB trial at VDD = 1.62 V, above the switch's off gate and n-well. In a single-device operating point at ff and 105 C (W = 20 um, L = 0.35 um) the switch leaked 9.2 uA from X, where 18 nA already uses the whole leakage budget. The fix is a boosted nfet_g5v0d10v5 with its body on ground. The same operating point gives 67 pA with X at 0.15 V and 10 pA with X at 1.72 V.

## Comparator

A NAND SR latch hung directly on the StrongARM outputs loaded them differently depending on its stored state, so every 1 mV decision repeated the previous one (transient testbench of preamp and latch at tt). Equal inverters now buffer both nodes before a NOR SR latch.

The StrongARM's integration and regeneration nodes were kicked to 2.16 to 2.21 V at ff and 1.98 V when evaluation started (transient testbench of the latch). A 9.2 fF MIM capacitor on each of the four nodes and a weaker clock-inverter PMOS leave 0.05 to 0.07 V of overshoot for tens of picoseconds.

With 85 um loads the preamp gain fell to 7.6 at ff, 1.62 V and 105 C (AC testbench of the preamp). 90 um loads give 8.0.

A .noise run at the latch's evaluating operating point finds its input pair in triode with a gain of 0.03, which refers about 4 mV to X. The latch noise is instead estimated from the reset state, as the noise bench describes.

## Controller in Icarus

Icarus refused a constant part-select inside always_comb, so the saturation became a continuous assignment. It also stopped on an assertion for a part-select of a struct member inside an array element in the testbench, which now copies the element first.

Every d_cosim output reads 0 before the first Verilog event, and an rst_n that is high at time zero leaves every output unknown. The testbenches hold RST_N low from time zero.

## Convert bench stops at ff and in one mismatch sample

At ff the convert bench stops at the start of its transient with "Too many iterations without convergence", and mismatch sample 5 stops with "Timestep too small" 1 ns after R15 of the sixth conversion, where many controller outputs switch together (signoff run on signoff/carvolt.toml). The cause is not found yet. Gear integration with a 1 TOhm shunt on every node let the ff run start in a 50 ns test, but the nominal tt run then stopped at the same instant as sample 5, so it was not kept. Both rows are open in the pending list.

## Front-end SFDR read away from the decision point

The first frontend bench held the DAC at its reset code and read Y - X 200 ns after R5. X then sat up to 1 V below VREF, where the preamp's input pair turns off and the capacitance on X changes by about 2 %. That bench read 52.6 dB at tt, 56.1 dB at ss and 48.9 dB at ff, with the second harmonic near -52.5 dBc and the third near -57.4 dBc at tt (signoff run on signoff/carvolt.toml, schematic). The converter never decides there, because the search brings X back to VREF before each decision.

The bench now drives D9..D0, through kit buf_2 cells and dacdrv, with the code that the input sine at R4 should give, from R5 to R15 of each conversion. X then settles within 3 LSB of Y. The script takes each sample as the code plus the residue Y - X, read 2 ns before R15 and scaled by the 1,220 units of capacitance on X (1,174 array units and the wire, preamp gate and switch junction, measured in a short testbench of the front end that stepped B5 and B4 with X floating, 1,221 at tt and within 1 % of it at ss and ff). The codes come from `tclsh scripts/stimulus.tcl benches/frontend_codes.inc`, and the script tests check that the committed file matches its generator. With the same circuits the bench reads as follows (`signoff sim signoff/carvolt.toml frontend --corner CORNER --samples 0`, schematic).

| Corner | SFDR | Largest spur | Residue | CPU time |
|---|---|---|---|---|
| tt | 86.2 dB | second harmonic | -2.2 to +2.0 LSB | 481 to 630 s |
| ss | 90.1 dB | second harmonic | -2.8 to +2.5 LSB | 856 s |
| ff | 88.6 dB | second harmonic | -1.7 to +2.0 LSB | 710 s |

The CPU times include the post script (4 s). Other simulations shared the machine, and the two figures at tt come from two runs under lighter and heavier load.

## Frontend bench run time

The first frontend bench took 22 to 25 minutes of one core at tt. Over 10 us at tt it took 2,014 time steps per microsecond, because `tran 1n` also sets a 1 ns maximum step and the tolerance was reltol=1e-4. About half of the steps fell within 4 ns after a clock edge. CLK drives the doublers in hvswitch and dacdrv at every edge, and each corner of a pulse source restarts the integration at a tenth of the previous step, so every clock edge costs about 12 steps. Most of the other half came from the 1 ns maximum step.

The bench now runs at the default tolerances (reltol=1e-3) with a 10 ns maximum step, warms up for one conversion instead of three, and saves only the 13 vectors that the script reads. It takes 610 steps per microsecond, 60 % of them at clock edges, and 481 to 630 s of one core at tt in `signoff sim`, depending on how busy the machine was. The DAC codes first came from behavioural sources that computed them from time alone, which cost 60 % more per iteration than the PWL sources of the generated file, so they were not kept.

## Frontend bench tolerance

The bench's own settings were compared with reltol=3e-4 and a 1 ns maximum step, once on the front end as designed and once on a scratch copy with a slowed switch (next note). Both runs are `signoff sim signoff/carvolt.toml frontend --corner tt --samples 0` on the schematic.

| Front end | reltol=1e-3, 10 ns step | reltol=3e-4, 1 ns step |
|---|---|---|
| as designed | 86.2 dB | 89.1 dB |
| sampling device 1 um wide | 60.9 dB | 61.1 dB |

Where the front end's distortion sets the figure, the two settings agree within 0.3 dB. On the front end as designed both read a numerical floor instead: the bench's own settings put the second harmonic at -86.2 dBc and the third at -95.2 dBc, the tighter run at -89.1 and -104.3 dBc. That floor lies 18 dB under the 68 dB aimed at on the schematic to leave margin for extraction. Runs at reltol=1e-4 stop at R15 (see the note on that edge).

## Frontend bench on a slowed switch

A scratch copy of the project had its sampling device (XMS in hvswitch) cut from 40 um in four fingers to 1 um in one finger, about 40 times the on-resistance. There `signoff sim signoff/carvolt.toml frontend --corner tt --samples 0` read 60.9 dB (second harmonic -60.9 dBc, third -68.6 dBc), and the row failed. This run is recorded here and is not part of CI. Its residue reached 13.2 LSB, because the slow switch delays every sample, and the first try stopped in the script. The script's limit on the residue was raised from 10 to 16 LSB, where the preamp's change of capacitance still moves a sample by less than 0.01 LSB. A 4 um device read 74.9 dB in the same way. A gate resistor five times larger (XRGATE, 800 um long) stopped at R15 of conversion 25 with the fault described in the next note.

## Frontend bench stops at R15 at tighter tolerance

With codes on the DAC, the bench crosses the R15 edge as a conversion does. The set bottom plates fall while the reset gate is still rising, so X falls to about 0.40 V and BP, through Cs, goes below ground. Over the 128 conversions BP reaches -0.475 V at tt, -0.445 V at ss and -0.456 V at ff (copies of the bench that also wrote BP, run with its own settings). This is finding D3 of the design review, and it is past the -0.3 V that the project holds BP to.

At reltol=1e-4 ngspice stops at R15 of conversion 4 with "Timestep too small" on node vin, with a 1 ns or a 10 ns maximum step, as BP reaches -0.27 V. There the perimeter term of the BP deep n-well diode (XDEEPB in hvswitch) stalls, as the note on the well diodes describes. In the last picoseconds the fastest nodes are the reset gate and its level shifter, the falling bottom plates with X, and the internal body nodes of the g5v0d10v5 PMOS devices on BOOST in dacdrv, much as in finding D6. The bench's own settings pass at tt, ss and ff. The fix belongs with D3 (BP and the bottom plates above -0.3 V at R15) and D4 (the well junctions in a parasitic subcircuit).

## What limits the front end

Each sample was split into the terms below, from copies of the frontend bench that also wrote BP, VIN and X, run in ngspice directly with the models of each corner and the bench's own settings on the schematic. Their SFDR equals that of the bench. The split was computed once from those waveforms and is not kept in the project. BP - VIN is read 1 ns after R4 and X - Y 1 ns before R4. The injection is the step of X - Y across R4, less the share that the motion of BP couples through Cs, and the DAC settling is the change of the residue over the last 300 ns before R15. Each entry is the largest of the second to fifth harmonics of that term, in dBc.

| Term | tt | ss | ff |
|---|---|---|---|
| switch on-resistance (BP - VIN) | -93.7 | -87.8 | -83.0 |
| pin drop across the 50 Ohm source | -99.6 | -114.3 | -89.9 |
| X reset switch carrying the sampling current (X - Y before R4) | -112.4 | -104.1 | -117.9 |
| charge injection at R4 | -92.1 | -94.3 | -94.9 |
| DAC settling before R15 | -98.3 | -97.0 | -99.4 |
| whole sample | -86.2 | -90.1 | -88.6 |

The terms are not independent, so they need not add up to the whole, and at tt the whole lies near the bench's numerical floor (see the note on its tolerance). The preamp's share was taken from a copy at tt with the preamp and latch replaced by 0.2 pF on X and on Y, a diagnostic only, which read 87.0 dB against 86.2 dB with them. No term comes within 15 dB of the 68 dB aim, so no circuit was changed. The largest are the sampling switch at ff and ss and the charge injection at R4. Extraction will add capacitance from X to BP and to the switch gate, which the architecture keeps under 0.5 fF, and these cells are not drawn yet.
