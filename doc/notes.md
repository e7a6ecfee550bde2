# Design notes

Each note below records a design failure met while the first-cut circuits were built, with its cause and its fix. Every figure comes from the schematic in ngspice with the kit's models, except in the section Drawn core and the notes after it, where each figure says whether it comes from the extracted layout. Figures from the convert, stress and frontend benches come from `signoff sim` or `signoff run` on signoff/carvolt.toml. The others come from short block testbenches that are not kept in the project, named where they appear.

## Reset switch gate boosted only on TOPRST edges

The first reset-gate booster lifted its pump capacitor with TOPRST itself. TOPRST stands high through the whole reset, so the pump never saw an edge before the first calibration sample, and the gate line sat near VDD instead of 2 VDD (1.97 V at tt, 1.57 V at ss in a transient testbench of dacdrv and carray). The cause is that no static circuit can hold a node above VDD without a clock. The fix is a cross-coupled doubler clocked by CLK that keeps a small reservoir (BOOST) near 2 VDD from power-up, and a level shifter that switches the gate line between ground and BOOST with TOPRST. BOOST reaches 3.2 V at ss within 0.5 us of power-up, 3.55 V at tt and 3.9 V at ff. dacdrv gained a CLK port for it.

## Switch boost not ready for the first sample

The first switch design lifted the gate of its top-plate charge device with a pump driven from TRACK. TRACK stands low through reset and the four calibration conversions, so Cb was never charged before the first normal sample. In the convert bench at tt (signoff sim, schematic) the first level, 7.8 V, read code 1 while the four later levels were within 0.5 LSB. The fix is the same as for the reset switches: a doubler clocked by CLK keeps a small reservoir near 2 VDD, and a level shifter puts it on the charge device's gate while the switch is off. hvswitch gained a CLK port. The same bench then read all five levels within 0.5 LSB.

## Well junctions of the switch

The switch's well junctions first sat inside hvswitch as the kit's parasitic diode models, with a token area and their capacitance on the perimeter term, because with their real areas the convert bench crawled. Magic extracts no device for these junctions, so the drawn switch could never match such a schematic in LVS. They now sit beside the switch in hvswitch_wells, which the top level and every bench that holds the switch instance. The turn-off diode became a diode-connected nfet_g5v0d10v5 in the BP well (XMOFF), which Magic extracts at its drawn size. The n-wells on the inner nets top and pump are always reverse-biased and add under 20 fF each. They have no element in the schematic, and the drawn cell carries Magic's well capacitance for them.

## Stall at ss, 1.62 V and 105 C

The convert bench with an 8.1 V first level at ss, 1.62 V and 105 C made no progress during the first normal sample (a copy of the bench with that first level, run by `tclsh scripts/sim.tcl ss 1.62 105`, schematic). It had not finished after 12 minutes, and its time step stayed between 0.04 and 0.6 ps from 4.978 us on, about 190 ns into tracking, with BP at VIN. A front-end testbench at the same corner with 8.1 V on the pin showed the same stall in its second tracking window. It ran in 11 s without the well junctions, stalled with the p-well to deep n-well junction alone, and ran in 11 s with that junction's model copied and its series resistance set to zero. With real areas every junction model stalled at the first tracking window, with trapezoidal or Gear integration. The cause is the internal node that the series resistance gives each of the kit's well diode models, which becomes stiff at 105 C. The junctions in hvswitch_wells are now capacitors that move the same charge as the kit's model, area and perimeter, from zero to 8.19 V of reverse bias (43 fF from BP to VIN, 39 fF from VIN and 28 fF from BP to the substrate, against 76, 63 and 45 fF at zero bias). None of them conducts while BP stays between -0.3 V and VIN, which the stress bench holds. The same copy of the bench then converted all five levels within 0.5 LSB in 5.1 minutes of one core. The extracted switch also carries Magic's linear area capacitance of these wells, 0.12 fF/um2, so hvswitch_wells holds only the rest of each junction's charge.

## Switch turn-on and turn-off

A delay capacitor was first wired with its gate on VSS, so it added only junction capacitance, and the charge phase began while the top plate was still near 4 V. The delays are now asymmetric inverters with gate capacitors, about 1 ns when TRACK rises and 5 to 25 ns when it falls.

NAND and NOR stacks in the phase logic left their inner nodes floating to -0.31 V and +2.3 V. The phase logic is now made of inverters alone.

With a 2.95 pF boost capacitor the gate kept only about 0.2 V of overdrive at ss and 8.19 V (transient testbench of the switch alone). The capacitor is now 4.7 pF and the sampling device 40 um wide.

The floating plates sagged at turn-on, the bottom plate to -0.5 V at ss. The gate and the bottom plate are now released only when the start phase rises.

A diode clamp on the lift node stalled the transient, and a g5v0d10v5 PMOS clamp replaces it.

When X falls by about 1 V in 3 ns at turn-off, the DAC bottom plates dip to -0.22 V. The lower gate pull-down was cut from 10 um to 6 um, which did not remove the dips. They stay within the -0.3 V that the stress bench now holds BP and every bottom plate to (B6 reaches -0.24 V at ff and 105 C).

## Overshoot on 1.8 V devices at 1.98 V

The stress bench finds up to 2.25 V between two terminals of a 1.8 V device at ff (2.24 V at -40 C, 2.25 V at 105 C), against the project's limit of 1.98 V. Every fast CMOS edge overshoots the rail: the dacdrv clock inverters that drive the 0.46 pF pump plates and the bit inverters of B6 to B9 reach about 2.2 V, the kit's buf_2 control buffers 2.17 V, the switch's own phase inverters 2.16 V, and the preamp's OUTN 2.12 V. The benches feed VDD from an ideal source. With its pairs taken from the expanded netlist, the stress bench now also covers the latch, its clock gate and every control buffer, and reads 2.44 V at ff and -40 C and 2.41 V at 105 C, set by the floating node described below. The attempts that followed are in the note on three attempts further down.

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

## Convert bench stops at ff

At ff the convert bench stopped at the start of its transient with "Too many iterations without convergence" (signoff run on signoff/carvolt.toml, schematic). It held VDD at DC from t = 0, so ngspice had to find a DC state for the whole converter with the controller's outputs undefined. The bench now ramps VDD and VREF from zero in 100 ns with RST_N low, as the product powers up, and the ff run converts all five levels within 0.5 LSB at 72.7 uA (`signoff sim signoff/carvolt.toml convert --corner ff --samples 0`, schematic). After the change to the DAC predrivers described below, the bench with supplies held at DC also failed its operating point at tt, after about 8 minutes of gmin and source stepping, so the ramp covers every corner now.

## Front-end SFDR read away from the decision point

The first frontend bench held the DAC at its reset code and read Y - X 200 ns after R5. X then sat up to 1 V below VREF, where the preamp's input pair turns off and the capacitance on X changes by about 2 %. That bench read 52.6 dB at tt, 56.1 dB at ss and 48.9 dB at ff, with the second harmonic near -52.5 dBc and the third near -57.4 dBc at tt (signoff run on signoff/carvolt.toml, schematic). The converter never decides there, because the search brings X back to VREF before each decision.

The bench now drives D9..D0, through kit buf_2 cells and dacdrv, with the code that the input sine at R4 should give, from R5 to R15 of each conversion. X then settles within 3 LSB of Y. The script takes each sample as the code plus the residue Y - X, read 2 ns before R15 and scaled by the 1,220 units of capacitance on X (1,174 array units and the wire, preamp gate and switch junction, measured in a short testbench of the front end that stepped B5 and B4 with X floating, 1,221 at tt and within 1 % of it at ss and ff). The codes come from `tclsh scripts/frontend_codes.tcl benches/frontend_codes.inc`, and the script tests check that the committed file matches its generator. With the same circuits the bench reads as follows (`signoff sim signoff/carvolt.toml frontend --corner CORNER --samples 0`, schematic).

| Corner | SFDR | Largest spur | Residue | CPU time |
|---|---|---|---|---|
| tt | 86.2 dB | second harmonic | -2.2 to +2.0 LSB | 481 to 630 s |
| ss | 90.1 dB | second harmonic | -2.8 to +2.5 LSB | 856 s |
| ff | 88.6 dB | second harmonic | -1.7 to +2.0 LSB | 710 s |

The CPU times include the post script (4 s). Other simulations shared the machine, and the two figures at tt come from two runs under lighter and heavier load.

## Frontend bench run time

The first frontend bench took 22 to 25 minutes of one core at tt. Over 10 us at tt it took 2,014 time steps per microsecond, because `tran 1n` also sets a 1 ns maximum step and the tolerance was reltol=1e-4. About half of the steps fell within 4 ns after a clock edge. CLK drives the doublers in hvswitch and dacdrv at every edge, and each corner of a pulse source restarts the integration at a tenth of the previous step, so every clock edge costs about 12 steps. Most of the other half came from the 1 ns maximum step.

The bench now runs at the default tolerances (reltol=1e-3) with a 10 ns maximum step, warms up for one conversion instead of three, and saves only the 13 vectors that the script reads. It takes 610 steps per microsecond, 60 % of them at clock edges, and 481 to 630 s of one core at tt in `signoff sim`, depending on how busy the machine was. The DAC codes first came from behavioural sources that computed them from time alone, which cost 60 % more per iteration than the PWL sources of the generated file, so they were not kept.

On the extracted core the frontend bench slowed to about 25 minutes of one core, because the extracted switch adds time steps and the 1,326 array units cost more at each step. The first 12 us of the tt deck took 118 s of CPU with the default solver and 98 s with KLU, at the same 9,613 time points (the tt deck of `signoff sim signoff/carvolt.toml frontend --corner tt --samples 0`, run by hand with ngspice, extracted core), so the bench uses KLU. The whole bench took 1,290 s of CPU at tt in the same command.

## Device bypass and the run time of the transistor benches

The convert bench runs with `.options klu bypass=1`. With bypass, ngspice skips the model evaluation of a device whose terminal voltages and currents moved by less than the tolerance since its last evaluation, and reuses that device's last linearisation. Model evaluation takes most of the run (168 of 213 s of transient analysis in the 12 us frontend run with Gear integration below, by ngspice's `rusage`). In the convert bench bypass leaves every raw code, the calibration offset and every code unchanged, moves the supply current by less than 0.01 % and cuts the CPU time by 37 %:

| Run at tt (extracted core) | KLU | KLU and bypass |
|---|---|---|
| CPU time of the three runs | 958 s | 599 s |
| Raw codes, five levels | 974, 24, 737, 262, 499 | 974, 24, 737, 262, 499 |
| Calibration raw code and offset | 63 and -1 LSB, four times | 63 and -1 LSB, four times |
| Supply current, 1.8 V and 27 C | 62.002 uA | 62.000 uA |
| Supply current, 1.62 V and 27 C | 52.823 uA | 52.823 uA |
| Supply current, 1.62 V and 105 C | 52.823 uA | 52.821 uA |

Both columns come from `signoff sim signoff/carvolt.toml convert --corner tt --samples 0 -j 1`, which runs the tt corner and the two `at` points of the project's rows, while a second simulation shared the machine. The tt run alone took 243 s of CPU with bypass (its deck run by hand with ngspice). With bypass, `signoff sim signoff/carvolt.toml convert --corner ss --samples 0 -j 1` reads a total error of 0.5 LSB in all three runs and 48.23 uA, in 634 s of CPU, and the same command at ff reads 0.5 LSB at 1.98 V, 1 LSB at 1.62 V and 80.70 uA, in 663 s. These are the figures of the last `signoff run` on signoff/carvolt.toml without bypass, to the precision recorded there. Across the 13 convert runs of `signoff run` bypass should save about a third of the bench's CPU time.

No faster setting of the frontend bench leaves its figure within 0.5 dB. Each setting was first tried on the first 12 us of the tt deck of `signoff sim signoff/carvolt.toml frontend --corner tt --samples 0`, run by hand with ngspice on the extracted core. Each run's eleven samples (code plus residue) were compared with a run at reltol=3e-4 and a 1 ns maximum step, after the offset and the part that follows the input's slope were fitted out, because neither moves the SFDR.

| Setting, first 12 us | CPU time | Time points | Sample error against the tighter run |
|---|---|---|---|
| Bench settings (reltol=1e-3, 10 ns maximum step, KLU) | 116 s | 9,743 | 0.015 LSB rms |
| Tighter run (reltol=3e-4, 1 ns maximum step) | 283 s | 22,607 | |
| Clock, control lines and codes from B sources with 1 ns raised-cosine edges | 115 s | 4,825 | 3.8 LSB rms |
| Gear integration | 213 s | 13,931 | not compared |
| Bypass | 61 s | 9,745 | 0.028 LSB rms |
| Bypass at reltol=5e-4 | 75 s | 12,473 | 0.021 LSB rms |

Sources without breakpoints halve the time points, but each of them costs twice as much, so the CPU time stays the same. They also move the samples by up to 17 LSB: a step may now jump across the start of an edge, so the timing of the TOPRST edge at R4, which sets the sampling instant, is no longer resolved. Gear integration takes more and smaller steps at the same tolerance. The two bypass settings were run in full:

| Frontend, tt (extracted core) | CPU time | SFDR | Second harmonic | Third harmonic |
|---|---|---|---|---|
| Bench settings | 1,290 s | 84.71 dB | -84.7 dBc | -99.5 dBc |
| Bypass | 842 s | 83.39 dB | -83.4 dBc | -94.3 dBc |
| Bypass at reltol=5e-4 | 802 s | 87.69 dB | -95.5 dBc | -92.3 dBc |

These come from `signoff sim signoff/carvolt.toml frontend --corner tt --samples 0` with each setting in the bench. Bypass alone costs 1.3 dB of SFDR and 5 dB on the third harmonic. With reltol=5e-4 the second harmonic falls by 11 dB and the SFDR rises by 3 dB, as the tighter run on the schematic did (see the next note), so the bench's own figure on the extracted core is also a numerical floor set by the second harmonic. A full run at tighter tolerance on the extracted core was not made. Until it is, you should not read the frontend's SFDR at tt as closer than about 3 dB to the front end's own distortion.

The whole CI run with bypass in the convert bench alone took 182.3 minutes of CPU (`.ci/run` of commit 738d91d on a clean clone), over the 180 minutes that CI allows, with the three frontend runs at 1,396 to 1,561 s each on the loaded machine. The frontend bench therefore also runs with bypass, at the default tolerance. It reads 1.3 dB lower than before at tt, so it errs on the low side of the 62 dB limit, and its samples stay within 0.028 LSB rms of the tighter run. Bypass at reltol=5e-4 was also run at ss (`ngspice -b` on the ss deck of that CI run, with the option changed): 84.92 dB against 85.42 dB, in 1,157 s of CPU, which saves too little at ss to pay for the tighter tolerance.

With bypass in both benches the whole CI run took 144.0 minutes of CPU and 23.1 minutes on 8 cores (`.ci/run` of commit e0b2a6f on a clean clone). The frontend runs took 852 to 887 s each and read 83.39, 82.52 and 84.32 dB at tt, ss and ff, against 84.71, 85.42 and 84.17 dB without bypass in the run of commit 738d91d. The ss figure fell by 2.9 dB, again on the low side. A tighter-tolerance run of the whole tt deck on the extracted core was started and stopped after 22 minutes of CPU, unfinished, so how far the front end's own distortion lies below the bench's numerical floor on the extracted core is not known.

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


## Drawn core

`make layout` draws carray and holdcal in Magic from the kit's device generators (`layout/core.tcl`), writes `build/layout/CELL.gds`, and runs DRC, netgen LVS against `circuits/CELL.sp` and extraction. `signoff/carvolt.toml` then simulates both cells from their extracted netlists, and `signoff/core.toml` holds each alone. The pictures `doc/carray.png` and `doc/holdcal.png` are made by `make pictures` from the same layout.

The array holds 37 columns of 32 places at a pitch of 5.06 um by 3.6 um, inside a ring of dummy units, and measures 196 um by 141 um with its buses. Each column holds one group, and the columns placed symmetrically about the middle column hold the same group, so a linear gradient in x and y cancels in B9, B8, B7, B6 and the sampling units. The last 22 sampling units are centred in the middle column. X enters from a bus above the top ring and runs down the middle of every column on m4, over nothing but the units' own plates and the gaps between them. The bottom plates are joined on m3 beside each unit's via, and leave downward on m2 to twelve m3 buses under the array. BP is the lowest bus, on the side where the switch will sit, about 140 um from the X bus, and runs only between its own drops. A p+ tap ring on metal1 around the array and its buses ties the substrate to the VSS port. The hold and calibration devices each sit in their own guard ring, tied to VSS, with the kit generator's spacings.

| Figure | carray | holdcal | Source | Command |
|---|---|---|---|---|
| DRC errors, Magic's full rules | 0 | 0 | layout | `make layout` |
| LVS, netgen | match | match | extracted | `make layout` |
| Extraction of the flattened cell | 0.4 s | 0.01 s | extracted | `make layout` |
| DRC (KLayout and Magic), LVS and extraction in signoff | pass | pass | extracted | `signoff run signoff/core.toml` |
| Extraction and match in signoff | 4.2 s | | extracted | `time signoff extract signoff/core.toml carray` |
| Area, with the tap ring | 29,421 um2 | 84.5 um2 | layout | `signoff run signoff/core.toml` |

Magic adds 0.76 fF of X coupling to every active unit beyond its 9.25 fF MIM device (0.761 fF for the sampling units and 0.762 fF for B9 in `build/layout/carray.spice`). The 1,326 units extract in well under a second, so neither the ring nor the via arrays nor the MIM layer slow the extraction of this drawing.

| Row (signoff/core.toml) | Limit | tt | ss | ff | Source | Command |
|---|---|---|---|---|---|---|
| DAC over sampling capacitance, error from 1024/150 | within 0.05 % | +0.019 % | +0.015 % | +0.023 % | extracted | `signoff sim signoff/core.toml array_ratio --corner tt` |
| BP from 8.19 V to within 2 mV after HOLD rises | 31.25 ns | 6.1 ns | 9.1 ns | 4.7 ns | extracted | `signoff sim signoff/core.toml hold_settling --corner tt` |

At ss, 1.62 V and 105 C the hold settling takes 11.6 ns (`signoff sim signoff/core.toml hold_settling --corner ss --at temp=105`, extracted). The ratio row has no mismatch run. With the kit's 0.22 % sigma for one unit, the sampling group alone has a sigma of 0.018 %, so the random part of the gain error is as large as the drawn one.

The convert bench at tt on the extracted carray and holdcal, with the other blocks as schematics, reads codes 975, 25, 738, 263 and 500 for 7.8, 0.2, 5.9, 2.1 and 4.0 V, a total error of 0.5 LSB and 54.7 uA (`signoff sim signoff/carvolt.toml convert --corner tt --samples 0`). It took 9 min 41 s (8 min 39 s of CPU) on the shared machine at a load near 5. At a similar load, the same command in a copy of the project as it stood before the drawing (schematic array with its wire loads, 10 um hold device) took 7 min 24 s (6 min 21 s of CPU) and read the same codes.

## Dummy ring on BT took the outer units' X coupling

The first drawing kept all dummies on BT, as the schematic had them. The m4 landing of every unit couples 0.06 to 0.1 fF to the bottom plates of its neighbours, so the ring below and beside the array took 7.1 fF of X coupling into the DAC's total, while the column on the right lost 3.1 fF because its right-hand neighbour had no landing on X. The ratio read +0.051 % (Magic's extraction of the drawing, ratio from the extracted capacitors). The fix gives each side of the ring the net that balances it. The top ring is on X, so X crosses it freely and nothing counts. The side rings are on B8, the group of both outer columns, so the coupling that the left ring takes from the first column makes up for what the last column misses. Each unit of the bottom ring is shorted to the unit above it, so the lowest unit of a column sees the same neighbour as any other. The ratio then reads +0.019 % at tt.

## Spare places on BP beside active landings

The second drawing filled the ten spare places of the 37 by 32 array with five X dummies above and five BP dummies below the last 22 sampling units in the middle column. The pads of the BP dummies faced the X landings of the next column, which added 0.57 fF to the sampling group alone (0.026 fF more for each unit of that column) and moved the ratio to -0.020 %. The five places below now hold B4 units, and all ten spares are X dummies under the top ring, in columns 18 and 19.

## netgen read a property from a comment

The sampling capacitor's comment in `circuits/carray.sp` held "VREF = 1.2 V" after the `$`. ngspice ignores the comment, but netgen read a property from it and reported property errors in LVS. The comment no longer holds an equals sign. The comments of XMINP in `circuits/latch.sp` and XMREF in `circuits/preamp.sp` hold "L=0.3" and "L=1" in the same way, which will fail LVS when those blocks are drawn.

## Hold device slower than its size reason

The size reason of XMHOLD promised a few nanoseconds. The hold settling bench on the schematic array reads 15.6 ns at ss for the 10 um device, 10.4 ns at tt and 7.8 ns at ff (`signoff sim signoff/core.toml hold_settling --corner ss --schematic`). The device discharges BP in saturation for most of the swing, so the time falls with width. It is now 20 um in four fingers, which settles in 9.1 ns at ss on the extracted cells.

## Convert run on the schematic stalls without the wire loads

With the estimated wire loads gone from `circuits/carray.sp`, the convert bench on the schematics at tt did not finish in 20 minutes (`signoff sim signoff/carvolt.toml convert --corner tt --samples 0 --schematic`). The run reaches 4.9167 us, just after F2 of the first normal conversion, in 2.5 minutes, and then crawls. There both clock doublers switch (PUMP_A and PUMP_B in hvswitch and dacdrv), as in finding D6 of the design review. Putting back either the 250 fF on X or the 60 fF on BP alone lets the run pass 5 us in 2.5 minutes (ngspice on the saved deck, 5 us), and the run on the extracted array finishes, so the stall shows how close the pumps are to it rather than a fault of the array. That run still had the kit's well diode models inside the switch, the stiff element that the note on the stall at ss, 1.62 V and 105 C found. `make sim` now simulates the drawn cells from their extracted netlists, and the schematic run was not repeated.

## BP and the bottom plates below ground at R15

TOPRST and the DAC reset leave the controller on the same edge, R15. The bit inverters pulled the set groups down in about 0.4 ns, while the X reset gate took about 1.5 ns to rise, so X fell by up to 0.9 V at about 2 V/ns with nothing holding it. The displacement current through the 150 sampling units took BP below ground through the hold device, and the groups held low followed X through their minimum-size NMOS. The stress bench with real codes reads BP at -0.51 V and B5 at -0.55 V after code 975 at ff and -40 C (-0.49 V and -0.56 V at 105 C, -0.53 V and -0.57 V at tt). The same event put 2.54 V across the B5 driver's PMOS at ff and 105 C and 8.72 V across the sampling device at tt.

The predrivers of bits 9 to 7 now pull DN up through a small PMOS and a 130 kOhm poly resistor, so these groups start to fall a few ns after their D input, once the reset switch conducts, and take about 4 ns. X then dips by about 0.25 V over 5 ns at ff. Bits 6 to 0 still fall at once. BP now stays above -0.10 V and every bottom plate above -0.25 V at ff, -40 and 105 C and at tt (figures in the table below). The lowest plate is now B6 at F4, where the switch turns off, which the note on turn-off describes. A rejected MSB trial now settles within 1 mV on B9 about 10 ns after its edge at ff and 18 ns after it at ss and -40 C, 13 ns before the latch evaluates (stress deck run by hand at ss). The convert bench still reads all five levels within 0.5 LSB at ss (`signoff sim signoff/carvolt.toml convert --corner ss --samples 0`).

| Corner | BP before | BP after | Lowest plate before | Lowest plate after |
|---|---|---|---|---|
| ff, 1.98 V, -40 C | -0.513 V | -0.088 V | -0.553 V (B5) | -0.205 V (B6) |
| ff, 1.98 V, 105 C | -0.486 V | -0.096 V | -0.559 V (B5) | -0.242 V (B6) |
| tt, 1.8 V, 27 C | -0.532 V | -0.086 V | -0.572 V (B5) | -0.216 V (B6) |

These come from `signoff sim signoff/carvolt.toml stress --corner ff --samples 0` and `signoff sim signoff/carvolt.toml stress --corner tt --at temp=27 --samples 0` on the schematic, before and after the change to dacdrv.

Two other fixes were tried in copies of the stress deck run by hand with ngspice, and not kept. Moving the DAC reset to F15 in the controller, with the plates as fast as before, left BP at -0.29 V and B5 at -0.30 V at tt, because the switch cannot hold X against a 0.4 ns fall. A long switching PMOS in the predriver slowed the fall as well, but its channel charge kicked DN7 to -0.48 V at ff and -40 C.

## Gate-to-drain voltage of the g5v0d10v5 devices

With the device off, the gate of a g5v0d10v5 device sits up to 9.99 V below its drain (the top-plate charge device XMCHARGE at ff). The kit rates the device for 10.5 V from drain to source with the gate at the source, so this voltage falls under the drain limit. The stress measurement holds the gate against its channel, taken as the lower of drain and source for an NMOS and the higher for a PMOS, and against its body, and prints the gate-to-drain maximum beside gate_v.

## Floating stack node in the latch clock gate

The kit's or2b cell that gates the latch clock has a node between its two series PMOS that is left floating and is pushed below ground or above VDD on clock edges. The largest 1.8 V pair in the stress bench after the dacdrv change, 2.44 V at ff and -40 C and 2.41 V at 105 C, lies across one of these PMOS. The kit's cell netlists carry no diffusion areas, so the node holds almost no charge, as the stacks in the switch's first phase logic did. The gate is now a nand2b and the kit cells come from their own extracted layout, as the note on three attempts describes.

## Drawn switch

`make layout` draws hvswitch as the third cell of `layout/core.tcl`, from the same kit generators, and `signoff/carvolt.toml` and `signoff/core.toml` simulate it from its extracted netlist. The devices stand in one row on their guard rails, with 31 metal3 tracks above the row, one for each net, and the MIM capacitors below it. Each diffusion strip goes up to its net's track on metal2 (the sampling device's VIN strips first join on a metal3 bar just above it), each gate is strapped on metal1 to a via beside its guard, and the capacitor plates reach their tracks on metal4. The picture `doc/hvswitch.png` is made by `make pictures`.

The sampling device sits alone in an isolated p-well, tied to BP by its guard ring, in a deep n-well whose n-well ring is tapped on VIN. XMOFF, XMBP and XMFOLLOW share a second deep n-well, whose ring and guards are all on BP. The two deep n-wells are 6.8 µm apart. The g5v0d10v5 PMOS devices sit in n-wells on top and on pump, and the 1.8 V PMOS devices in one n-well on VDD. The gate resistor is the generator's snake of twelve segments of 13.56 µm, which Magic extracts as 159.99 µm. The schematic now names it `sky130_fd_pr__res_high_po_0p35` with l = 160, which is the same model under the name that Magic extracts. The estimated wire loads CWTOP, CWBOTTOM and CWGATE are gone from `circuits/hvswitch.sp`, because the extracted netlist carries the real wiring.

BP is the top track, on the edge that faces the array, and Cb lies at the far edge. To check the X coupling, both cells were placed in a scratch cell that is not kept, with the switch 3 µm under the array's BP bus and joined to it on metal3, and the flattened pair was extracted in Magic. The nearest X metal is then about 27 µm from the gate, top and bottom nets, with the array's twelve bus lines between them. That is beyond Magic's 8 µm coupling halo, so the extraction gives no capacitance from X to these nets, against the 0.5 fF that the architecture allows. X keeps the 114 fF to BP that the array alone has.

| Figure | hvswitch | Source | Command |
|---|---|---|---|
| DRC errors, Magic's full rules | 0 | layout | `make layout` |
| LVS, netgen | match | extracted | `make layout` |
| Extraction of the flattened cell | 0.2 s | extracted | `make layout` |
| Extraction and match in signoff | 4.3 s | extracted | `time signoff extract signoff/core.toml hvswitch` |
| DRC (KLayout and Magic), LVS and extraction in signoff | pass | extracted | `signoff run signoff/core.toml` |
| Area | 18,476 µm² | layout | `signoff run signoff/core.toml` |
| Wiring capacitance of the gate net | 46.6 fF | extracted | `make layout`, `build/layout/hvswitch.spice` |

The switch_on bench powers up with the clock running through the kit's clock buffers, drives TRACK through a buf_2 as the controller's lines are, holds 8.19 V on the pin through 50 Ω, and loads BP with the extracted array's sampling side and an 82 kΩ test load of about 100 µA. The on-resistance is the mean drop from the pin to BP over one clock period at the end of the second tracking window, divided by the load current. The well junctions of `hvswitch_wells` sit beside the switch.

| Row (signoff/core.toml) | Limit | tt | ss | ff | Source | Command |
|---|---|---|---|---|---|---|
| Sampling switch on-resistance, 8.19 V on the pin | 300 Ω | 113.4 Ω | 139.7 Ω | 115.1 Ω | extracted | `signoff sim signoff/core.toml switch_on --corner tt` |

In the same runs the gate stands 1.40 V above BP at ss, 1.60 V at tt and 1.76 V at ff at the end of the window. BP rises at most 0.08 V/ns at ss, 0.12 V/ns at tt and 0.16 V/ns at ff (over any 1 ns), and reaches 8.0 V 159 ns after TRACK rises at ss, 101 ns at tt and 72 ns at ff. The bottom plate dips to -0.07 V at ss and -0.10 V at tt when the switch turns on.

The size reason of XMGATELOW claimed that it sinks the BP charge through the diode in 3 to 12 ns, and the design review estimated about 50 ns. The switch_off bench measures it on the extracted switch, with the extracted hold pair and array as load, X floating and HOLD rising at R5. It has no row. BP falls from 8.19 V to 2 V in the times below after TRACK falls at F4, and the diode then leaves it near one threshold above ground until HOLD grounds it. The device needs no resizing, because it finishes well inside the 31 ns before R5 and the hold settling row already starts from full scale. The size reason now gives the measured range.

| Figure | tt | ss | ff | Source | Command |
|---|---|---|---|---|---|
| From TRACK falling to BP at 2 V | 8.6 ns | 13.3 ns | 6.5 ns | extracted | `signoff sim signoff/core.toml switch_off --corner tt` |
| BP at R5 | 0.57 V | 0.69 V | 0.42 V | extracted | the same |

The convert bench at tt on the extracted carray, holdcal and hvswitch, with the other blocks as schematics, reads codes 975, 25, 738, 263 and 500 for 7.8, 0.2, 5.9, 2.1 and 4.0 V, a total error of 0.5 LSB, a calibration shift of 1 LSB and 61.6 uA (`signoff sim signoff/carvolt.toml convert --corner tt --samples 0`). The supply current was 54.7 uA with the schematic switch. The same command also runs the two rows that set 1.62 V, and 105 C with 1.62 V, at tt, and both read 0.5 LSB at 52.5 uA. The three runs went side by side and took 11.5 to 12.5 minutes each. The tt run alone, rerun in ngspice on the deck that signoff saved, took 9 min 46 s (8 min 38 s of CPU) at a load near 3, against 9 min 41 s (8 min 39 s of CPU) for the same command before the switch was drawn. `make sim` at tt, on the schematics with the switch's wire loads gone and XMSTARTBOTTOM in, reads the same codes at 54.6 uA, and its ngspice run took 322 s.

Two faults are planted in `signoff/core.toml`, and `signoff run signoff/core.toml` catches both (SIGNOFF PASS in 3 min 20 s with `-j 2`, 5 min 8 s with `-j 1`). The figures below are those of the faulty copies.

| Fault | Patch | Caught by | tt | ss | ff |
|---|---|---|---|---|---|
| Bottom-plate joins of the sampling group drawn across the whole plate, under the X line | `tests/faults/sampling_joins_under_x.patch` | array_ratio (+0.019, +0.015, +0.023 % without it) | -2.02 % | -1.69 % | -2.43 % |
| Sampling device's body on VSS, in the circuit and its drawing alike | `tests/faults/sampling_body_on_vss.patch` | switch_on_resistance | 24,953 Ω | 93,546 Ω | 805 Ω |

Both slips pass DRC and LVS. A slip in `circuits/hvswitch.sp` alone would not reach the row, because signoff simulates the extracted netlist even where LVS fails, and LVS catches it there.

## Switch start at ss and -40 C on the drawn cell

On the first extracted switch, BP reached only 5.2 V by the end of the tracking window at ss, so the on-resistance read 46.7 kΩ (`signoff sim signoff/core.toml switch_on --corner ss`, extracted), against 119 Ω for the schematic (`--schematic`). At turn-on the gate takes its first charge from Cb while the bottom plate still floats, so both plates sag until the bottom plate's junctions clamp it near -0.5 V. The top plate is then at 1.09 V, which leaves the lift device at its threshold at ss and -40 C, and the gate rose to only 0.3 V in 110 ns. The schematic had the same sag and started about 50 ns sooner, so the drawn cell's parasitics only tipped it over. With the lift device widened to 16 µm in a copy of the extracted netlist, BP still reached only 5.8 V. The fix is XMSTARTBOTTOM, which holds the bottom plate at BP through start_mid from the start phase on, as the lift node already is. The plates no longer sag, and the on-resistance reads 139.7 Ω at ss.

## Cells of an earlier run drawn over

`load` reads a cell that an earlier run of `make layout` left in `build/layout`, so new paint landed on the old drawing, and a changed script kept DRC errors that it no longer made. `layout/core.tcl` now deletes the earlier cells before it draws.

## Generator output that needed more metal

The snake resistor from the kit's generator has no metal on its heads, so the script contacts them itself. The lower gate contacts of the 1.8 V devices are under the minimum metal1 area, and are widened. Each via1 needs 0.03 µm more metal1 and metal2 than its own contact in one direction, and each via2 0.045 µm more metal2, as Magic's full rules report.

## Clock before reset release

The X and Y reset switches take their gate from a doubler that only a running clock charges. With the clock starting at reset release (`make sim CORNER=ss VDD=1.62 TEMP=-40 CLOCK=release`, extracted carray and holdcal, schematic switch), the reset gate stood at 2.70 V at the first sampling instant, the first R4 after release, against 3.21 V with the clock running from power-up (`signoff sim signoff/carvolt.toml convert --corner ss --samples 0`). A DC sweep of the X reset switch at ss and -40 C gives 0.6 kOhm near VREF with 2.6 V on its gate, so the first calibration sample was taken with almost no margin. It read a raw code of 64 where the other three read 63, and the 0.2 V level then read 1.0 LSB high instead of within 0.5 LSB, because a quarter of the first sample's error enters the offset. At tt the same start gave 3.43 V and all five levels within 0.5 LSB (`make sim CLOCK=release`). The clock must therefore run for at least 0.5 us before RST_N rises, which the README states. The convert bench starts it at power-up, 0.72 us before release.

## Mismatch sample stopped after R15

Before the predriver change, mismatch sample 5 stopped with "Timestep too small" 1 ns after R15 of the sixth conversion, where BP and the groups held low were pulled about 0.5 V below ground. Its cause was not isolated. After the change, with the well junctions as capacitors and carray and holdcal extracted, all eight samples convert: total error 0.5 to 1.0 LSB and calibration code shifts of 0 to 2 LSB (`signoff sim signoff/carvolt.toml convert --corner tt --samples 8`, schematic switch).

## Maximum time step of the convert bench

The convert bench's transient was limited to a 1 ns step, the print step. With a 10 ns maximum step the run at tt took 304 s of CPU against 339 s and read the same raw codes, offset and five codes (the tt deck of the mismatch run above, with carray and holdcal extracted and the switch as a schematic, run by hand twice with ngspice).

## Overshoot on 1.8 V devices, three attempts

The project holds every pair of terminals of every 1.8 V device to 1.98 V, the highest supply. With the pairs taken from the expanded netlist and the D3 fix in place, the stress bench read 2.461 V at ff and -40 C and 2.355 V at 105 C, across the inner PMOS of the kit's or2b cell that gates the latch clock (`signoff sim signoff/carvolt.toml stress --corner ff --samples 0`, drawn core extracted). Some forty more devices lie between 2.15 and 2.36 V: the comparator's SR latch, the preamp outputs, the kit buffers and the inverters that drive the pump plates and the DAC groups. Each is a CMOS output that a fast input edge pushes past its rail through the gate-to-drain capacitance before the output turns, or the inner node of a stack that floats between two off devices. At 1.98 V any such overshoot exceeds the row, so the row is out of reach of a CMOS design at the highest supply.

The kit's standard cells were first moved from their SPICE netlists to their own extracted layout, which gives the inner nodes of their stacks their diffusion (2.461 V to 2.447 V). That changed the simulation, not the design, so it does not count as an attempt. Three design attempts were recorded at the worst device of their time, each in the same stress bench at ff (`doc/attempts/stress_low_voltage_*.md`).

| Attempt | Worst pair before | After | Kept |
|---|---|---|---|
| Latch clock gate built as nand2b (an NMOS stack) in place of or2b | 2.447 V, or2b inner PMOS, ff and -40 C | 2.402 V, nand2b inner NMOS | yes |
| Comparator SR latch with its pulsed inputs on the devices next to the outputs | its own pair at 2.36 V, ff and -40 C | 2.21 V, the nand2b still worst at 2.402 V | yes |
| Latch reset PMOS lengthened from 0.15 to 1 um, so that the reset edge kicks the preamp outputs less past VDD | preamp input pair (OUTN to its body) at 2.265 V, ff and -40 C, preamp and latch extracted | 2.154 V, the nand2b worst at 2.309 V at -40 C and 2.369 V at 105 C | yes |

The third attempt came from waveforms of the stress deck at ff and 105 C. When the StrongARM resets after a decision, its integration and regeneration nodes rise from ground to VDD in about 0.4 ns and lift both preamp outputs through the latch's input devices. With a large residue one preamp output already stands at VDD, and the kick took it from 1.965 V to 2.327 V. In copies of that deck with the schematic comparator, OUTN peaked at 2.166 V with 1 um reset devices, 2.309 V with a 2 um clock-inverter NMOS instead, 2.178 V with 34 fF from each preamp output to VSS, 2.101 V with both the long resets and those capacitors, 2.123 V with the long resets and a latch input pair of half the width, and 1.906 V with the long resets and a 5 uA sink on each preamp output. The capacitors slow the preamp's recovery from saturation, the narrower pair doubles the latch's share of the offset and noise, and the sinks lower the preamp's output common mode by 0.26 V, which starves the latch's NMOS input pair at ss and 1.62 V, so only the long resets were kept. The latch then decides 2 mV in 1.47, 2.57 and 1.04 ns at tt, ss and ff, against 1.39, 2.44 and 0.98 ns before (`signoff sim signoff/core.toml latch_decision --corner C --samples 0`, extracted latch).

## Substrate, BP load and well junctions of the drawn core

carray has a VSS port, last in its port list, tied to a p+ tap ring on metal1 around the array and its buses, so the extracted wire capacitance to the substrate lands on VSS. Every testbench that instances carray must give it that node. Before the ring, Magic left this capacitance on an internal node, which signoff's extracted netlist ties to ground through 1 mOhm (`Rsubstrate untied_substrate 0 1m`), so the simulations already saw a grounded substrate and the array ratio did not move (+0.0188 % at tt before and after). The extracted holdcal and hvswitch have no such node, because their guard rings are tapped to VSS.

The pin charges everything on BP, and everything on the boosted gate island through Cb, in each sample. Each femtofarad from BP to a fixed net costs 8.1 nA of pin current at 8.19 V and 1 MS/s, which was measured by removing 132 fF of the array's BP capacitance from the extracted netlist in a pin-charge testbench of the extracted switch, wells, hold pair and array at ff and 105 C (not kept). Three changes reduce it:

| Change | Capacitance, before and after | Pin current saved |
|---|---|---|
| BP bus 0.5 um wide instead of 0.8 um, centred 3.4 um under B9 instead of 1.4 um, and running only from the first BP drop to the last (112 um instead of 196 um) | BP to B9 54.6 to 42.7 fF, BP to the substrate 60.9 to 56.9 fF | 0.13 uA |
| VIN strips of the sampling device joined on a metal3 bar just above it, and taken up by the deep n-well's ring tap, so that no VIN stub climbs beside a BP stub | BP to VIN 31.4 to 23.6 fF, BP to VSS 37.5 to 38.3 fF | 0.06 uA |
| Well junctions sized from the drawn wells (below) | BP to VIN 43 to 29.5 fF, BP to VSS 28 to 34.5 fF | 0.06 uA |

The capacitances come from `signoff extract signoff/carvolt.toml carray hvswitch` (extracted), and the savings from the pin-charge testbench. Wider spacing around the sampling columns was also tried. With 1 um more on each side, BP to B9 fell by 14 fF, but BP to the substrate rose by 6 fF and the ratio moved to +0.24 %, so it was not kept. A BP bus just under the bottom ring broke the 2.68 um spacing from the MIM layer to unrelated metal3 (capm.11).

After the changes, the extracted array holds the capacitances below (fF). The ratio row is unchanged: +0.0188 % at tt, +0.0153 % at ss and +0.0230 % at ff (`signoff run signoff/core.toml`, extracted).

| Net | VSS | X | BP |
|---|---|---|---|
| X | 105.2 | | 114.2 |
| BP | 56.9 | 114.2 | |
| B9 | 169.9 | 390.1 | 42.7 |
| B8 | 120.8 | 195.4 | 0.5 |
| B7 | 43.1 | 97.4 | 0.5 |
| B6 | 23.1 | 48.7 | 0.5 |
| B5 | 18.6 | 25.3 | 6.2 |
| B4 | 10.4 | 12.3 | 5.1 |
| B3 | 6.8 | 6.1 | 1.4 |
| B2 | 5.6 | 3.1 | 0.6 |
| B1 | 4.4 | 1.5 | 0.6 |
| B0 | 4.1 | 0.8 | 0.5 |
| BT | 6.9 | 0.8 | 1.1 |

The junctions in hvswitch_wells keep their rule (the capacitance that moves the kit model's charge from 0 to 8.19 V of reverse bias, area and perimeter), now with the drawn sizes, which were measured on `build/layout/hvswitch.gds`:

| Junction | Drawn well | Zero bias | Value |
|---|---|---|---|
| CWELLS, sampling p-well on BP to the deep n-well on VIN | 6.7 um x 14.13 um, 94.7 um2, 41.7 um | 51.8 fF | 29.5 fF |
| CDEEPS, deep n-well on VIN to the substrate | 9.9 um x 17.33 um, 171.6 um2, 54.5 um | 57.8 fF | 35.6 fF |
| CDEEPB, deep n-well on BP to the substrate | 14.98 um x 11.33 um, 169.7 um2, 52.6 um | 56.1 fF | 34.5 fF |

The stress bench reads the pin current below (`signoff sim signoff/carvolt.toml stress --corner ff --samples 0`, extracted array, hold pair and switch, about 3 minutes of one core for each run). The stress_pin_current row is still missed, and it is in the pending list.

| Drawing | ff, -40 C | ff, 105 C |
|---|---|---|
| Before the changes | 14.21 uA | 14.28 uA |
| With the substrate ring alone | 14.22 uA | 14.30 uA |
| After the changes | 13.98 uA | 14.05 uA |

The rest of the pin current cannot be removed by BP's drawing. At ff the 150 units (7.52 fF each) and their landing coupling to X make 1.24 pF, which alone draws 10.2 uA at 8.19 V. In the pin-charge testbench the drawn core reads 14.03 uA at ff and 105 C, split as follows:

| Part | Capacitance | Pin current |
|---|---|---|
| Sampling units and landing coupling | 1,242 fF | 10.17 uA |
| Array BP to buses and substrate | 117 fF | 0.95 uA |
| Switch BP wiring to VSS and VIN | 62 fF | 0.50 uA |
| Well junctions on BP | 64 fF | 0.52 uA |
| Cb bottom plate to the substrate (measured by removal) | 54 fF | 0.42 uA |
| Wiring of the gate island (top, gate, lift, feed) to fixed nets (measured by removal) | 72 fF | 0.61 uA |
| Device junctions and gate charge, hold pair and leakage, by difference | | 0.86 uA |

Note that Magic also extracts a linear capacitance of 0.12 fF/um2 for each well (20.4 fF from the BP deep n-well to VSS and 11.4 fF from the sampling p-well to VIN), which hvswitch_wells counts again. Removing Magic's share from hvswitch_wells saves 0.26 uA in the pin-charge testbench. Other measures were estimated in the same testbench: Cb drawn as stacked MIM capacitors in half the area would save about 0.2 uA, and a sampling device of half the width 0.16 uA, at about twice the on-resistance. Together they leave about 13.4 uA, so meeting 13 uA needs about 150 fF less on BP and the gate island, or a fresh look at the budget, of which the sampling capacitor takes 10.2 uA at ff.

The stress_low_voltage figure, set by the floating node of the latch's or2b clock gate, read 2.36 to 2.46 V before these changes, 2.68 to 2.80 V with the ring alone and 2.42 to 2.43 V after them, in the same stress runs. Nothing near the latch changed, which shows how loosely that node is held.

Two faults are still planted, and `signoff run signoff/core.toml -j 2` catches both (SIGNOFF PASS in 3 min 9 s). Both patches were regenerated against the new drawing. The sampling device's joined VIN strips reach the VIN track through their own stub, which the faulty copy without a deep n-well needs.

| Fault | tt | ss | ff |
|---|---|---|---|
| sampling_joins_under_x (array_ratio) | -2.02 % | -1.69 % | -2.43 % |
| sampling_body_on_vss (switch_on_resistance) | 24,922 Ohm | 93,482 Ohm | 804 Ohm |

The hold settling reads 6.1, 9.0 and 4.6 ns and the on-resistance 113.4, 139.8 and 115.1 Ohm at tt, ss and ff in the same run. The convert bench at tt on the extracted core reads codes 975, 25, 738, 263 and 500, a total error of 0.5 LSB, a calibration shift of 1 LSB and 61.6 uA (`signoff sim signoff/carvolt.toml convert --corner tt --samples 0 -j 2`). The tt run took 9 min 9 s beside the 1.62 V run, and the command's three runs took 16 min 13 s (23 min 32 s of CPU) at a load near 3.5.

## Time step collapse in the switch testbenches

With the ideal VDD source, switch_on at tt stopped with "Timestep too small" and "trouble with node vdd#branch" at a falling clock edge of the switch's doubler, at 2.041 us on the drawing as merged. After the substrate ring was added, switch_on and switch_off both stopped at 1.978 us, inside the on-resistance window (`signoff sim signoff/core.toml switch_on --corner tt`, extracted). Gear integration or 1 Ohm in series with VDD both let the run finish, at 113.38 and 113.40 Ohm. The testbenches now feed VDD through 1 Ohm, as a supply grid does.

## Crossed corners

Each block's shortest bench was run once outside CI, with the drawn core extracted, at the crossings that the specification's ranges allow, from a scratch configuration that gives these corners to the project's own benches (`signoff sim CONFIG BENCH --corner CORNER --samples 0`). The convert bench holds every block, the noise bench the comparator, and the switch_on, hold_settling and array_ratio benches the drawn cells alone.

| Corner | Total error | Supply current | On-resistance | Hold settling | Array ratio | Comparator noise |
|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C | 0.5 LSB | 52.5 uA | 195.7 Ohm | 9.8 ns | +0.019 % | 0.272 mV |
| ss, 1.98 V, 105 C | 0.5 LSB | 70.4 uA | 132.7 Ohm | 6.5 ns | +0.019 % | 0.230 mV |
| ff, 1.62 V, -40 C | 0.5 LSB | 52.4 uA | 101.5 Ohm | 6.1 ns | +0.019 % | 0.180 mV |
| ss, 1.62 V, -40 C, resistors and capacitors low | 1.0 LSB | 58.5 uA | 134.0 Ohm | 6.6 ns | +0.023 % | 0.196 mV |
| ff, 1.98 V, 105 C, resistors and capacitors high | 0.5 LSB | 66.8 uA | 112.8 Ohm | 6.4 ns | +0.015 % | 0.211 mV |

No block stopped working and no row was missed at these crossings. The one failure met on the way was the stall at ss, 1.62 V and 105 C described above, whose case is now the row total_error_slow_hot. The ratio barely moves with the transistor corner, because the array holds no transistor.

## Controller through the OpenROAD flow

`make flow` runs the stock ORFS flow on sky130hd up to the final report, with no GDS stream, since no figure needs it. Yosys reads the SystemVerilog through its built-in slang frontend (SYNTH_HDL_FRONTEND = slang), so no Verilog copy is made. The flow repairs at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a hold margin of 0.1 ns and seed 7. The script then loads the final database and its extracted SPEF in one OpenROAD session per corner, with a 5 % early and late derate.

The comparator is timed from the falling edge, 10 ns late at most and 1 ns at least, because the StrongARM decides while the clock is low. RST_N was timed the same way until the controller gained its reset synchroniser (see the note on the reset release). Outputs are loaded with 5 fF (a kit buffer and a short wire) and must arrive 12.5 ns before the next rising edge. A clock uncertainty of 0.5 ns on hold, as well as on setup, made the flow insert 73 delay buffers, so the hold uncertainty is 0.05 ns.

| Figure | Value |
|---|---|
| Routing DRC, antenna and unrouted nets | 0 |
| Setup slack, slow / fast | 11.774 ns / 17.558 ns |
| Hold slack, slow / fast | 0.748 ns / 0.216 ns |
| Controller current at 16 MHz, typical | 37.50 uA |
| Die / core | 95.04 um × 95.04 um / 86.48 um × 84.32 um |
| Cells | 323 logic cells (45 registers), 99 taps, 689 fills |
| Run time, `make flow` | 298 s, 422 s of CPU on 2 threads |
| Run time, flow bench (`signoff sim signoff/carvolt.toml flow`) | 330 s, 467 s of CPU on 2 threads |
| Run time, `tclsh scripts/flow.tcl` with NUM_CORES=1 | 350 s, 350 s of CPU, the same figures |

The worst setup path runs from COMP through the calibration adder into cal_sum. The worst hold check is the falling-edge register cal's own feedback at the fast corner, and the removal of RST_N at that register at the slow corner.

The current comes from report_power with the typical Liberty at 1.8 V and 0.1 transitions per cycle on every data net. The 45 registers change about 65 times in a conversion between them, which is 0.09 for each register and cycle. The clock tree and the registers take 85 % of the 67.5 uW, most of it on every clock edge, so the figure moves little with the activity.

The flow runs on one thread, because CI's budget counts CPU time and the result is the same. Pin access takes about 65 s (2 CPU minutes on two threads) in both global and detailed routing for the 78 unique cell placements, which is most of the flow's time. The rest of the flow takes under a minute.

The row controller_current holds the flow's figure to the 50 uA of the supply budget. The supply goal adds the rows supply_current and controller_current, because a goal reads each row's worst value (spec.NAME) and not the figures that a bench prints.

## Model and its parameter bench

The model bench (`signoff sim signoff/carvolt.toml model --corner C --samples 0`) simulates the blocks through the corner's header and the netlist that signoff gives it, with the array, the hold devices and the switch extracted, and runs the model on the result. The capacitances come from an ac run at 1 MHz with X at VREF and BP at 4 V. Each array port is held by a 0 V source whose current gives its capacitance to X, and the current of the source on X gives the total. The parasitic capacitance on X is the total less every port, about 0.30 pF at tt and ss, and it holds the preamp's gates, the reset switch and the wiring. The MSB's lift of X in the reference deck is checked against these capacitances to within 2 %, so a broken ac run cannot pass unseen.

| Parameter | tt | ss | ff |
|---|---|---|---|
| c_b9 (512 units) | 5.124 pF | 6.145 pF | 4.239 pF |
| c_sample (150 units) | 1.501 pF | 1.800 pF | 1.242 pF |
| c_parasitic on X | 0.302 pF | 0.303 pF | 0.300 pF |
| switch on-resistance, 0.2 V / 7.8 V | 100.5 / 114.0 Ohm | 104.4 / 186.6 Ohm | 105.1 / 115.0 Ohm |
| VREF step of the MSB trial, settling | 8.4 mV, 4.8 ns | 6.7 mV, 7.0 ns | 9.3 mV, 3.7 ns |
| offset left by the reset switches, X against Y | +0.189 mV | +0.220 mV | +0.060 mV |
| comparator gain, noise at X | 10.2, 0.202 mV | 10.0, 0.165 mV | 9.9, 0.250 mV |

These come from the model bench runs that `make records` made (`signoff sim signoff/carvolt.toml model --corner C --samples 0`, extracted core), which read an SNDR of 59.61, 59.94 and 58.79 dB at tt, ss and ff. The records of the same run, all from the model:

| Record | tt | ss | ff |
|---|---|---|---|
| DNL, worst over codes 2 to 1022, 65,536-sample histogram | 0.239 LSB | 0.263 LSB | 0.263 LSB |
| INL, endpoint fit | 0.222 LSB | 0.198 LSB | 0.243 LSB |
| Missing codes | 0 | 0 | 0 |
| Total error, 64 levels from 0.05 to 8.15 V | 0.96 LSB | 0.96 LSB | 1.32 LSB |
| SNDR at -0.65 dBFS, 12.7 to 491 kHz | 59.2 to 59.6 dB | 59.8 to 60.1 dB | 58.4 to 58.8 dB |

With about 64 samples in a code, the histogram's own counting noise is near 0.12 LSB rms, so most of the DNL shown is that noise. The model holds no mismatch, because the parameter bench runs at the corners only. The on-resistance at 7.8 V and ss reads 186.6 Ohm with a 100 uA load late in the tracking window, above the 139.7 Ohm that the core configuration reads at 8.19 V with an 82 kOhm load. The two benches load the switch differently, and neither figure comes near the 300 Ohm of the plan.

## Reference deck lifted X above VDD

The first reference deck dropped the MSB and lifted every other group in the same instant, to read each driver's high level. Bits 9 to 7 fall only a few nanoseconds after their input, once their predriver's poly pull-up has charged the inverter gate, so the other 511 units rose while the MSB still stood at VREF. X rose to 2.33 V at ss and -40 C, B9 was pushed to 1.6 V, above its own VREF rail, and B5 still read 1.5 mV low 30 ns later (the ss deck of the model bench, run by hand with its waveforms written out). No conversion does this, because a rejected trial lowers one bit and lifts only the next, smaller one. The deck now drops the MSB at 1105 ns and lifts the other groups at 1125 ns, once B9 has reached ground. X then stays between 1.2 and 1.71 V, and every level reads within 0.3 mV of VREF at ss (`signoff sim signoff/carvolt.toml model --corner ss --samples 0`, 59.94 dB). The figures of the CI run of commit e0b2a6f come from the first deck. The records and the CI runs of commits 0f5b0c6 and 8553557 (59.61, 59.94 and 58.79 dB, agreement 0 LSB at every corner) come from the second.

## Model codes on a code edge

The convert bench's levels lie on code edges or halfway between two, 7.8 V being exactly 975.0 LSB, so which way a tie falls is set by the smallest offset. With the plan's parameters, which carry no offset, the model read 974, 24, 737, 262 and 499 (`tests/cases/model_plan.params`, run by hand in Icarus), one code below the transistors at every level. The transistors read a calibration code of 63, not 64, because the reset switches leave X about 0.19 mV above Y at tt. The reference deck now measures that offset (sampling_offset), the model adds it at the sampling instant, and the agreement bench reads no difference at tt, ss and ff (`signoff sim signoff/carvolt.toml agreement --corner C --samples 0`, extracted core, each corner run once).

## Histogram end codes

The first histogram record stopped because the model never gave code 0. In that record the model's calibration at tt read a code shift of -1, so DOUT was raw + 1 and the lowest raw code, 0, came out as 1. An offset of s codes leaves |s| codes unused at one end of the range (Carvolt datasheet, "Electrical characteristics"). The linearity record now takes the end codes from the record and checks that the sine clips at both of them (an end bin at least four times its neighbour). Its sine runs from 34 mV below ground, which only the model can take.

## Release run

`signoff run signoff/carvolt.toml --release` was run once on a clean clone of commit e0b2a6f, after its CI run. It ended with `SIGNOFF OPEN carvolt (not signed off): 3 passed; open: spec` and exit code 0, in 23.7 minutes on 8 cores. 24 of the 26 rows were met, the goal and both planted faults passed, and the two rows that failed are the ones recorded as out of reach:

```
fail stress_low_voltage: 2.3265 V (at most 1.98) at ff temp=105; 2 values from 2.3224 to 2.3265, 2 outside
fail stress_pin_current: 13.7927 uA (at most 13) at ff temp=105; 2 values from 13.683 to 13.793, 2 outside
note: stress_low_voltage is unmet and recorded as out of reach: doc/attempts/stress_low_voltage_1.md, doc/attempts/stress_low_voltage_2.md, doc/attempts/stress_low_voltage_3.md
note: stress_pin_current is unmet and recorded as out of reach: doc/attempts/stress_pin_current_1.md, doc/attempts/stress_pin_current_2.md, doc/attempts/stress_pin_current_3.md
```

`signoff run signoff/core.toml --release` in the same clone ended with `SIGNOFF PASS core`. The release is therefore not signed off while these two project rows stand unmet. Before the records of their attempts became files in `doc/attempts/`, both rows failed with "there is no file", because signoff reads each entry of out_of_reach as the path of a record.

## One layout script a cell

`layout/core.tcl` drew the three cells of the core in one script. Each drawn cell now has its own script under `layout/` (`carray.tcl`, `holdcal.tcl`, `hvswitch.tcl`, `dacdrv.tcl`, `preamp.tcl` and `latch.tcl`), and `layout/common.tcl` holds what they share: the rectangle, the port label, the kit device, the placement, the tap ring, the via1 and via3 with their landings, and the check that ends every script. The via2 and the routing over a device row stay in each cell's script, because their landings and tracks differ from cell to cell. `make layout` runs the six scripts one after another in Magic, and each prints its cell's DRC error count, LVS result, well faults and extraction time. A cell's script deletes only that cell's earlier files before it draws.

## Well nets checked from the drawing

LVS cannot see which net a deep n-well or an isolated p-well is on, because Magic extracts no junction for them and every NMOS body in both switch wells is BP (finding E2 of the design review). The schematic now states its intent in comment lines that the layout check reads, such as `* well XMS p-well BP deep n-well VIN`. After extraction the check flattens the cell, finds each named device by its placed cell, and reads with Magic's `getnode` the net of the isolated p-well and of the deep n-well under it. It also finds every other transistor of the flat extraction and fails if one of them sits over a deep n-well. Each cell with no such line must have no deep n-well at all. The check then measures each deep n-well region and its p-well by extracting them alone, and writes their areas, perimeters, nets and Magic's own linear capacitance to `build/layout/hvswitch_wells.txt`.

`scripts/wells.tcl` turns that table into `circuits/hvswitch_wells.sp`. It ramps the kit's junction models (diode_ps2dn for a deep n-well, diode_pw2dn for a p-well) at tt from zero to 8.19 V of reverse bias in ngspice, integrates the charge, and writes the capacitance that moves it, less the share that Magic already extracts. `make wells` rewrites the committed file, and `make layout` fails when the drawing would write a different one. The drawn switch gives the same junctions as the hand-sized file did (29.5, 35.6 and 34.5 fF in all). The planted fault `tests/faults/turnoff_in_sampling_well.patch` draws XMOFF in the sampling device's well. DRC and LVS still pass, and `make layout` fails with "hvswitch XMOFF sits in p-well 'BP' over deep n-well 'VIN'" (`[[fault]]` turnoff_in_sampling_well of `signoff/core.toml`). The fault `sampling_body_on_vss` changes the schematic's well line with the drawing, and writes the junctions again, so that it still reaches its row.

Because the junctions are written from the drawing, `signoff/carvolt.toml` no longer lists hvswitch_wells as a cell. Every bench includes it beside the extracted switch, as `signoff/core.toml` already did, so signoff no longer prints the transistor rows as met on the schematic on its account.

## Reset release and reset during tracking

Every register of the controller reset asynchronously, so a release of RST_N inside the recovery window of a rising edge could leave the counter anywhere (finding E1). The controller now has a reset synchroniser of two flip-flops on the rising edge. Reset takes effect at once and is released on the second rising edge after RST_N rises, and the next edge is R0 of the first calibration. The benches release RST_N two cycles earlier than before (603.75 ns), so R0 stays at 760 ns. A calibration result further than 15 LSB from the pedestal is refused and that conversion is made again, at most four times, after which every result is kept. The flow leaves RST_N untimed up to the synchroniser and times the synchroniser's output to every register by recovery and removal checks: 29.84 ns and 0.22 ns at the slow corner, 30.39 ns and 0.10 ns at the fast one, within the setup and hold figures (`tclsh scripts/flow.tcl`, one run). The controller's current rose from 37.5 to 39.8 uA.

A reset during tracking lowered TRACK and raised HOLD in the same instant, while the switch takes several nanoseconds to turn off, so the hold device shorted the pin to ground (E4). HOLD now stays low in reset. TRACK still falls at once, and BP is grounded again by CAL at F0 of the first calibration. A reset during the search therefore lets BP float while the DAC resets, with TOPRST rising at once and bits 9 to 7 falling slowly as at R15. In a copy of the reset bench that asserted RST_N at R14 + 10 ns of a conversion at 8.19 V (code 1023) at ff, BP fell to -0.219 V, above the -0.3 V that the BP row holds, and X to 0.967 V (`signoff sim signoff/carvolt.toml reset --corner ff`, one recorded run, drawn core, preamp and latch extracted). The reset bench (`benches/reset_tracking.sp`) asserts RST_N 150 ns into tracking with 8.19 V on the pin through 50 Ohm. At ff the switch is off 2.0 ns after TRACK falls, HOLD or CAL first rises 661 ns after that, the overlap is 0 ns and the pin current peaks at 1.57 mA between the reset and the next calibration (`signoff sim signoff/carvolt.toml reset --corner ff`, drawn core extracted, dacdrv, preamp and latch schematics). The row reset_in_tracking_overlap holds the overlap to 0 ns.

The logic bench releases RST_N at 27 phases of the clock period: on the rising edge itself, 1 ps after it, every 2.5 ns and 1 ps before the next edge. After each release R0 must be the third rising edge, or the fourth for a release on the edge, four calibration conversions must follow, and a planted +3 LSB shift must come out of a 300.5 LSB level as code 300. It also checks a refused result and a +20 LSB shift that is refused four times and then kept, and counts every instant at which HOLD or CAL is high with TRACK, reset included. The bench reads 534 checks passed and 0 unknown outputs over 8,053 sampled instants for the clock from power-up, and 534 checks for the clock from release (`signoff sim signoff/carvolt.toml logic`, and the same in the CI run of f6c1b80).

## Make sim with TEMP set

make exported every command-line variable to the tools it ran, and iverilog takes TEMP as its temporary folder, so `make sim CORNER=ss VDD=1.62 TEMP=-40` stopped at the controller's build with "Please check TMP or TMPDIR" (E3). The Makefile now keeps CORNER, VDD, TEMP, CLOCK and RELEASE out of the tools' environment. `tests/sim.test.tcl` builds the controller into an empty folder with TEMP=-40 set. On a fresh clone of commit f6c1b80, `make sim CORNER=ss VDD=1.62 TEMP=-40` built the controller and the layout and converted the five levels within 1.0 LSB at 57.3 uA, with a calibration shift of 0 LSB, in 3.5 minutes (every block extracted, the kit's standard cells from their SPICE netlists). `make model CORNER=ss` on the same clone read an SNDR of 59.98 dB in 1.2 minutes. On fresh clones of commit 0f0acfe the same two commands gave the same figures, and `make sim CLOCK=release` and `make sim RELEASE=edge` at tt converted within 1.0 LSB at 68.2 uA, with the reset gate at 3.43 and 3.45 V at the first sampling instant.

## Slow fall of bits 9 to 7 only at R15

The poly pull-up that delays the fall of bits 9 to 7 at R15 slowed every rejected trial too, so X overshot while the next bit rose (E5). A second pull-up of two PMOS in series, one gated by D and one by TOPRST, now bypasses the resistor while TOPRST is low. At R15 TOPRST rises with the DAC reset and the slow fall remains. The convert bench now prints X's peak during the searches and the margin of the slowest trial, the time from the moment X - Y stays within half an LSB of its value 1 ns before the decision edge to that instant.

| Convert bench at ss, 1.62 V | X peak, before | after | Slowest trial margin, before | after |
|---|---|---|---|---|
| -40 C | 1.934 V | 1.764 V | 4.7 ns (bit 8) | 6.8 ns (bit 8) |
| 105 C | 1.943 V | 1.771 V | 2.8 ns (bit 8) | 5.7 ns (bit 8) |

Both come from `signoff sim signoff/carvolt.toml convert --corner ss --samples 0` with the drawn core extracted and dacdrv, preamp and latch schematics, before on a copy with the old dacdrv. Every level read within 0.5 LSB in all four runs.

## Pin current at every corner

The pin-current row ran only at ff, where the capacitances are smallest (E6). It now runs at tt, ss and ff, with the BP and bottom-plate rows (E8). With every block extracted but dacdrv, the pin draws 15.89 uA at tt, 18.25 uA at ss and 13.79 uA at ff at 8.19 V and 1 MS/s (`signoff sim signoff/carvolt.toml stress --corner C --samples 0`). At ss the 150 sampling units alone are about 1.8 pF and draw 14.7 uA. A sampling device of 28 um instead of 40 um saved 0.13 uA at ss for 31 % more on-resistance and was not kept (`doc/attempts/stress_pin_current_3.md`). The earlier third record, the well junctions sized from the drawn wells, changed the model of the junctions and not the design, so it no longer counts as an attempt.

## Noise bench and the latch clock gate

The noise bench gated the latch clock with an or2, while the product uses a nand2b (E7). It now drives the product's gate, with the clock held low and the enable high to decide or low to reset. At tt the estimate stayed at 0.202 mV on the schematic comparator. With the drawn preamp and latch it reads 0.179, 0.150 and 0.218 mV at tt, ss and ff (`signoff sim signoff/carvolt.toml noise --corner C`).

## Drawn preamp

`layout/preamp.tcl` draws the input pair as one diffusion row of 18 fingers of 5 um by 1 um, in units of two fingers round a drain in the order ABBA ABBA, with a dummy finger on TAIL at each end. All gate contacts sit on one side and go down to the INP and INN tracks, which run as neighbours on metal3 from the left edge. The drains go up to the OUTN and OUTP tracks, which run side by side to pins on the right edge, where the latch will sit. The tail and its reference share a row under the input tracks with a dummy at each end, the two 90 um loads run side by side over the pair with a dummy strip outside each, and the 315 um bias resistor is the generator's snake of five segments. The cell is 27.3 um by 111.8 um (3,086 um2).

The dummies needed devices of their own in `circuits/preamp.sp` (XDPAIR, XDBIAS, XDTAIL, XDLOAD), because netgen here does not drop shorted dummies. The kit has no generator for a 1 um poly resistor, so the loads are drawn with the 0.69 um generator at w=1, which extracts as res_high_po with w=1, l=90. Each bend of the bias snake loses 0.22 um, so its segments are 63.18 um long. XMREF's comment held "L=1", which netgen read as a property, and now says "long channel".

| Row (signoff/core.toml) | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Largest input offset, 8 mismatch samples | 15 mV | 1.109 mV | 1.102 mV | 1.120 mV | extracted |

The offset comes from a DC sweep of INP by 50 mV in 0.1 mV steps with INN at VREF, both through 600 Ohm, each output loaded by a latch input device (`signoff sim signoff/core.toml preamp_offset --samples 8`). The gain reads 10.5, 10.1 and 10.4 at tt, ss and ff. The extraction gives INP and INN 15.1 fF each, OUTP and OUTN 12.0 and 12.2 fF, and 3.4 fF between the two input tracks.

## Drawn latch

`layout/latch.tcl` draws the StrongARM as a mirror image about its axis. On each side the input device stands on a column, with its cross-coupled NMOS above it, so that the integration node is one short metal1 link, the cross-coupled PMOS above that, and the two reset PMOS between the column and the axis. The four node capacitors sit outboard. INTP and INTN, and REGP and REGN, are drawn as exact mirror images, except where each drain crosses to the other side's gates, which one layer cannot mirror: REGP crosses 0.45 um above the middle of the gap and REGN 0.45 um below it. The clock inverter and the tail sit on the axis below the pair, and the inverted clock climbs the axis on metal3 to one strap over the four reset gates, away from INP, INN and the regeneration nodes. The decision inverters, the NOR latch and the output buffers stand in two mirrored rows above the core. The cell is 1,277 um2 with its tap ring.

The tail is drawn as one 4 um finger, because with two 0.15 um fingers the generator puts a gate contact at each end and no strip can leave the device. LVS adds the widths, so the schematic keeps nf=2. A MIM capacitor must keep 1.34 um from unrelated metal3 (capm.11), which moved the integration nodes' via stacks. On the schematic, 0.1 fF of clock coupling to one regeneration node flips the 2 mV decision at ff, which is why the core is drawn as an exact mirror. The extraction gives INTP and INTN 3.640 and 3.641 fF, REGP and REGN 8.598 and 8.638 fF, and 0.130 and 0.119 fF from REGP and REGN to the inverted clock. With the reset devices lengthened to 1 um (the third attempt at the 1.8 V row) the columns moved 0.4 um outward and the capacitors with them.

| Row (signoff/core.toml) | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Slower decision of +2 mV and -2 mV, clock edge to Q or QB | 10 ns | 1.47 ns | 2.57 ns | 1.04 ns | extracted |

The bench drives the latch through the preamp's output impedance and clocks it through a kit nand2b, as the product does. A wrong or missing decision prints 1000 ns. Both signs of 0.2 mV were still decided correctly at every corner in scratch runs, so the drawn offset is under 0.2 mV. The planted fault `tests/faults/clock_beside_regp.patch` feeds the INP side's resets again through a metal2 spur beside REGP's drain column, about 0.3 fF of clock coupling to REGP alone. It passes DRC and LVS, and the row reads 1000 ns at tt, ss and ff (`signoff run signoff/core.toml`).

## Drawn DAC drivers

`layout/dacdrv.tcl` draws the 100 pF of VREF decoupling as one generator array of 5 by 4 MIM capacitors of 50 um by 50 um on the left, with the top plates joined on metal4 and the bottom plates filled into one VSS sheet. The eleven driver slices stand at the bottom right, B9 first and BT last. From the bottom up each slice holds its VDD predriver (with the pull-up and the bypass pair on bits 9 to 7), the NMOS and the lvt PMOS, each PMOS in its own n-well tapped to VREF, and a 4 um metal4 VREF strap runs along the PMOS row straight into the bank. The outputs fan into an 11-line metal3 bus at the array's 1.4 um pitch, BT on top and B9 lowest, which ends in pins on the right edge. The doubler and the level shifter stand above the drivers with their three 15 um capacitors, and the Y and X reset switches sit side by side at the top right, with RESETG feeding the middle of a bar so that both arms have the same length. X leaves on metal4 at the right edge at the height of the array's X pin. The cell is 421 um by 213 um (89,757 um2). Its extraction takes 0.24 s in Magic, and about 5.5 s in `signoff extract`.

The three pull-up resistors are now named res_high_po_0p35, which Magic extracts for a 0.35 um poly resistor and which the kit's models give the same 140 kOhm at tt. The estimated loads CWG and CWY left the schematic. With the schematic's sizes the MSB group settled in 17.29 ns at ss on the extracted cells against the row's 15.6 ns. Swapping cells between runs gave 2.7 ns of that to the extracted array, hold devices and kit cells, and 1.1 ns to the extracted dacdrv, whose four 4 um fingers drive 5.5 % less than one 16 um device at ss and -40 C. The VREF PMOS of bits 9 to 5 were widened by 5/4 to 20, 10, 5, 2.5 and 1.25 um, so the groups keep one time constant. The planted fault `tests/faults/dac_bit8_on_vdd.patch` now changes the drawing with the circuit, and the extracted bit 8 PMOS has its source on VDD.

| Row (signoff/core.toml) | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| X within 0.5 mV of its final value after D9 rises | 15.6 ns | 9.63 ns | 13.44 ns | 7.41 ns | extracted |
| The same, with the widened PMOS | | 7.15 ns | 10.39 ns | 10.90 ns | schematic (`--schematic`) |

At ff X overshoots its final value slightly and relaxes with a time constant near 4 ns, by 0.87 mV on the schematic and 0.37 mV extracted, which is why the schematic reads slower there.

The limit is half the trial, which leaves the other half to the preamp. The bench drives dacdrv with the extracted array and hold devices, VREF through 10 Ohm and 2 nH, and X and Y loaded by a preamp input device each (`signoff sim signoff/core.toml msb_settling --corner C --samples 0`). The extraction gives X 5.6 fF of wiring in dacdrv, 0.56 fF from X to Y and 1.04 fF from X to RESETG.

## Wires between the blocks

With every block drawn, the top level is the only place where wires are still estimated. `circuits/carvolt.sp` gives each wire that joins two blocks a capacitance to ground from its length in the plan's floor plan: 20 fF on X and on Y, 5 fF on BP and on each bottom-plate line, 3 fF on each preamp output, 20 fF on each control line and the clock, and 5 fF on each DAC line, the latch clock and the comparator output. The coupling of X to the bottom-plate lines, which would move the DAC's weights, has no estimate until the top level is drawn.

## Front-end SFDR past its numerical floor

The frontend bench reads the front end under a numerical floor with its CI settings, reltol=1e-3, a 10 ns maximum step and device bypass (E9). With every block extracted it was run once at tt without device bypass and with a 2 ns maximum step, at three tolerances, in copies of the project (`signoff sim signoff/carvolt.toml frontend --corner tt --samples 0`, one run each, 128 samples).

| Settings | SFDR | Second harmonic | Fifth harmonic | CPU time |
|---|---|---|---|---|
| CI: reltol=1e-3, 10 ns step, bypass (CI run of f6c1b80) | 81.95 dB | -81.9 dBc | -89.8 dBc | 10.5 min of wall time on the shared machine |
| reltol=3e-4, 2 ns step | 87.19 dB | -91.2 dBc | -87.2 dBc | 21.5 min |
| reltol=1e-4, 2 ns step | 86.72 dB | -90.5 dBc | -86.7 dBc | 30.7 min |
| reltol=3e-5, 2 ns step | 86.62 dB | -92.4 dBc | -86.6 dBc | 37.6 min |

The last two agree within 0.1 dB, so the front end's SFDR at tt is about 86.6 dB, set by the fifth harmonic. CI keeps its own settings, which read 5 dB low but still meet the 62 dB row by 20 dB.

## Reset release on a clock edge on transistors

`make sim RELEASE=edge` releases RST_N 0.1 ns before the rising edge at 635 ns. At tt the synchroniser took the release on that edge (the first sampling instant fell at 1011 ns, as after a release at a falling edge), the calibration read four raw codes of 63 and the five levels read within 1.0 LSB, the 0.2 V level, which lies on a code edge, one code higher than after a release at a falling edge (`make sim RELEASE=edge`, one run, every block extracted). The run took 4.3 minutes of CPU.

## Controller binary under a folder with capitals

In a clean clone under `/tmp/Carvolt_CI/Main` the agreement bench's transistor run at tt printed "Unable to open input file" for the controller and then waited without using the CPU until it was stopped 20 minutes later. The bench wrote the controller's path from the project root into `sim_args`, which ngspice lowercases, and the ivlng co-simulator hangs instead of failing when its binary is missing. Signoff's own decks name a copy in the run folder, so only the agreement bench and `make sim` were hit. Both now copy the binary into the run folder under a lowercase name (`scripts/cosim.tcl`) and fail on a log that says the co-simulator did not start. The agreement bench then read 0 LSB at tt in the same folder (`signoff sim signoff/carvolt.toml agreement --corner tt --samples 0` under `/tmp/Check_Caps/Main`, every block extracted). On fresh clones of commit c729e11 under folders with capitals, `make sim CORNER=ss VDD=1.62 TEMP=-40` (57.3 uA), `make sim CLOCK=release` and `make sim RELEASE=edge` each converted the five levels within 1.0 LSB with the copied controller, and `make model CORNER=ss` read 59.98 dB (every block extracted).

## Failures met while the repairs were made

The model bench stopped at its capacitance deck once hvswitch_wells was no longer a cell, with "unknown subckt" on the well junctions, because its decks took every block from signoff's netlist. The capacitance and switch decks now include `circuits/hvswitch_wells.sp` themselves, and `model/model.tcl` keeps that include.

The reset bench's first measures failed, because ngspice's control language cannot read a deck's `.param` values, so `td=$&tassert` and `{vdd/2}` were empty. The bench now gives the reset time as a number and compares each control line with half of the saved VDD.

After the synchroniser was added, the logic bench checked the second and later runs against snapshots of the run before. Its record of each edge waits 5 ns before it stores, and it took the old edge count at the falling edge on which the next run started. The count is now reset when reset is asserted, before any edge of the new run.

The convert bench's first reading of the trial margin gave 0 ns, because X - Y was read on the decision edge itself, where the latch's kickback already moves it by about 0.3 mV. It is now read 1 ns before the edge.

With the comparator held high, the controller's smoke deck calibrates on results of 0, which the controller now refuses four times. The deck now expects eight calibration conversions and the release two edges before R0.

Lengthening the latch's reset PMOS put their guard rings 0.18 um from those of the cross-coupled devices (diff/tap.3 and li.3). The core's columns moved 0.4 um outward, and its capacitors with them to keep 1.34 um from unrelated metal3 (capm.11).
