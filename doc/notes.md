# Design notes

Each note below records a design failure met while the first-cut circuits were built, with its cause and its fix. Every figure comes from the schematic in ngspice with the kit's models. Figures from the convert, stress and frontend benches come from `signoff sim` or `signoff run` on signoff/carvolt.toml. The others come from short block testbenches that are not kept in the project, named where they appear.

## Reset switch gate boosted only on TOPRST edges

The first reset-gate booster lifted its pump capacitor with TOPRST itself. TOPRST stands high through the whole reset, so the pump never saw an edge before the first calibration sample, and the gate line sat near VDD instead of 2 VDD (1.97 V at tt, 1.57 V at ss in a transient testbench of dacdrv and carray). The cause is that no static circuit can hold a node above VDD without a clock. The fix is a cross-coupled doubler clocked by CLK that keeps a small reservoir (BOOST) near 2 VDD from power-up, and a level shifter that switches the gate line between ground and BOOST with TOPRST. BOOST reaches 3.2 V at ss within 0.5 us of power-up, 3.55 V at tt and 3.9 V at ff. dacdrv gained a CLK port for it.

## Switch boost not ready for the first sample

The first switch design lifted the gate of its top-plate charge device with a pump driven from TRACK. TRACK stands low through reset and the four calibration conversions, so Cb was never charged before the first normal sample. In the convert bench at tt (signoff sim, schematic) the first level, 7.8 V, read code 1 while the four later levels were within 0.5 LSB. The fix is the same as for the reset switches: a doubler clocked by CLK keeps a small reservoir near 2 VDD, and a level shifter puts it on the charge device's gate while the switch is off. hvswitch gained a CLK port. The same bench then read all five levels within 0.5 LSB.

## Well junctions of the switch

The switch's well junctions first sat inside hvswitch as the kit's parasitic diode models, with a token area and their capacitance on the perimeter term, because with their real areas the convert bench crawled. Magic extracts no device for these junctions, so the drawn switch could never match such a schematic in LVS. They now sit beside the switch in hvswitch_wells, which the top level and every bench that holds the switch instance. The turn-off diode became a diode-connected nfet_g5v0d10v5 in the BP well (XMOFF), which Magic extracts at its drawn size. The n-wells on the inner nets top and pump are always reverse-biased and add under 20 fF each. They have no element in the schematic, and the drawn cell carries Magic's well capacitance for them.

## Stall at ss, 1.62 V and 105 C

The convert bench with an 8.1 V first level at ss, 1.62 V and 105 C made no progress during the first normal sample (a copy of the bench with that first level, run by `tclsh scripts/sim.tcl ss 1.62 105`, schematic). It had not finished after 12 minutes, and its time step stayed between 0.04 and 0.6 ps from 4.978 us on, about 190 ns into tracking, with BP at VIN. A front-end testbench at the same corner with 8.1 V on the pin showed the same stall in its second tracking window. It ran in 11 s without the well junctions, stalled with the p-well to deep n-well junction alone, and ran in 11 s with that junction's model copied and its series resistance set to zero. With real areas every junction model stalled at the first tracking window, with trapezoidal or Gear integration. The cause is the internal node that the series resistance gives each of the kit's well diode models, which becomes stiff at 105 C. The junctions in hvswitch_wells are now their zero-bias capacitances from the kit's model, area and perimeter (76 fF from BP to VIN, 63 fF from VIN and 45 fF from BP to the substrate). None of them conducts while BP stays between -0.3 V and VIN, which the stress bench holds. The same copy of the bench then converted all five levels within 0.5 LSB in 5.1 minutes of one core. The extracted switch also carries Magic's area capacitance of these wells, about a third of these values, so they are counted twice there.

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

## Convert bench stops at ff

At ff the convert bench stopped at the start of its transient with "Too many iterations without convergence" (signoff run on signoff/carvolt.toml, schematic). It held VDD at DC from t = 0, so ngspice had to find a DC state for the whole converter with the controller's outputs undefined. The bench now ramps VDD and VREF from zero in 100 ns with RST_N low, as the product powers up, and the ff run converts all five levels within 0.5 LSB at 72.7 uA (`signoff sim signoff/carvolt.toml convert --corner ff --samples 0`, schematic).

## Front-end SFDR under 62 dB

The frontend bench reads 52.6 dB at tt, 56.1 dB at ss and 48.9 dB at ff, with the second harmonic near -52.5 dBc at tt (signoff run on signoff/carvolt.toml). In this bench X swings by up to 1 V below VREF and stays there, while in a conversion the search brings X back to VREF. The preamp's input capacitance changes over that swing, which is the suspected cause. It has not been confirmed, and no fix is made yet.
