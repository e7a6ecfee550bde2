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

When X falls by about 1 V in 3 ns at turn-off, the DAC bottom plates dip to -0.22 V. The lower gate pull-down was cut from 10 um to 6 um, which did not remove the dips. They stay within the -0.3 V that the stress bench now holds BP and every bottom plate to (B6 reaches -0.24 V at ff and 105 C).

## Overshoot on 1.8 V devices at 1.98 V

The stress bench finds up to 2.25 V between two terminals of a 1.8 V device at ff (2.24 V at -40 C, 2.25 V at 105 C), against the project's limit of 1.98 V. Every fast CMOS edge overshoots the rail: the dacdrv clock inverters that drive the 0.46 pF pump plates and the bit inverters of B6 to B9 reach about 2.2 V, the kit's buf_2 control buffers 2.17 V, the switch's own phase inverters 2.16 V, and the preamp's OUTN 2.12 V. The benches feed VDD from an ideal source. With its pairs taken from the expanded netlist, the stress bench now also covers the latch, its clock gate and every control buffer, and reads 2.44 V at ff and -40 C and 2.41 V at 105 C, set by the floating node described below. This row is open in the pending list.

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

At ff the convert bench stopped at the start of its transient with "Too many iterations without convergence", and mismatch sample 5 stopped with "Timestep too small" 1 ns after R15 of the sixth conversion, where many controller outputs switch together (signoff run on signoff/carvolt.toml). Gear integration with a 1 TOhm shunt on every node let the ff run start in a 50 ns test, but the nominal tt run then stopped at the same instant as sample 5, so it was not kept.

The start-up failure is the operating point. With VDD and VREF held at DC from time zero, ngspice needs a DC state of the whole converter while the controller's outputs are still undefined. After the change to the DAC predrivers the bench stopped the same way at tt, after about 8 minutes of failed gmin and source stepping and "Too many analog/event-driven solution alternations" at the comparator's logic bridge (xdut.comp_d), while the same deck with the old dacdrv found its operating point at once (copies of the signoff deck run by hand). The bench now ramps VDD and VREF from zero over 100 ns with RST_N low, and converts all five levels within 0.5 LSB at tt and at ff (`signoff sim signoff/carvolt.toml convert --corner tt --samples 0`, and the same at ff). At ff the operating point is still found only by ngspice's transient fallback. Mismatch sample 5, which stopped just after the R15 edge that the dacdrv change slows, has not been run again.

## Front-end SFDR under 62 dB

The frontend bench reads 52.6 dB at tt, 56.1 dB at ss and 48.9 dB at ff, with the second harmonic near -52.5 dBc at tt (signoff run on signoff/carvolt.toml). In this bench X swings by up to 1 V below VREF and stays there, while in a conversion the search brings X back to VREF. The preamp's input capacitance changes over that swing, which is the suspected cause. It has not been confirmed, and no fix is made yet.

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

The kit's or2b cell that gates the latch clock has a node between its two series PMOS that is left floating and is pushed below ground or above VDD on clock edges. The largest 1.8 V pair in the stress bench after the dacdrv change, 2.44 V at ff and -40 C and 2.41 V at 105 C, lies across one of these PMOS. The kit's cell netlists carry no diffusion areas, so the node holds almost no charge, as the stacks in the switch's first phase logic did. No fix is made yet.
