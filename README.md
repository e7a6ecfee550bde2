# Carvolt

Carvolt is a 10-bit, 1 MS/s successive-approximation ADC IP for SKY130 power-management chips. It samples a rail of 0 to 8.19 V straight from its pin, with no divider, through a high-voltage bootstrapped switch with bottom-plate sampling. It runs from one supply of 1.62 to 1.98 V and removes its own offset at power-up by converting ground four times over a 64-LSB pedestal. The full scale of 8.192 V (8.0 mV a code) is set by the ratio of a 150-unit sampling capacitor to the 1,024-unit DAC of the same MIM array and a 1.2 V reference.

```
 VIN ──[hvswitch]──┬── BP ─┐                    ┌─ X ──[preamp]══[latch]──► comparator
                   │       └─ carray ───────────┤   ┌─ Y ──┘                  │
             [holdcal]        150 + 1,024 units │   │                         ▼
                   ┴          bottoms B9..B0 ◄──┴─[dacdrv]◄── D9..D0, TOPRST ── carvolt_ctrl
                                                 X and Y reset to VREF          (SystemVerilog)
```

## Results

All figures below come from the schematic (first-cut transistor circuits with junction areas and estimated wire loads, no layout) in ngspice 45 with the kit's models. Unless a row says otherwise, they come from one run of `signoff run signoff/carvolt.toml` on this machine. No figure in this table comes from the model or from an extracted layout. Since the capacitor array, the hold switches and the high-voltage switch were drawn, `signoff/carvolt.toml` simulates their extracted netlists, and their own figures are in the design notes (`doc/notes.md`, sections Drawn core and Drawn switch). The rows that are not met stand in `signoff/pending`.

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| Total error, five levels | within 3 LSB | 0.5 LSB at tt, ss and ff (`signoff sim`, supplies ramped from zero) | tt, ss, ff | met |
| Total error at typical | within 1.5 LSB | 0.5 LSB | tt | met |
| Total error, mismatch | within 3 LSB | 0.5 to 1.0 LSB in seven samples, sample 5 stops | 8 samples at tt | open |
| Supply current at 1 MS/s | 300 uA | 54.6 uA (the controller in d_cosim draws none) | tt | met |
| Front-end SFDR | at least 62 dB | 86.2 dB at tt, 90.1 dB at ss, 88.6 dB at ff on the schematic, no extracted switch and capacitors yet | tt, ss, ff | open |
| g5v0d10v5 gate stress, gate to channel and body | 5.5 V | 4.48 V (level shifter in dacdrv) | ff, -40 and 105 C | met |
| g5v0d10v5 drain stress | 10.5 V | 8.81 V (upper device of the switch's gate pull-down) | ff, -40 and 105 C | met |
| 1.8 V device stress (project row) | 1.98 V | 2.44 V (kit or2b latch clock gate) | ff, -40 and 105 C | open |
| Lowest BP (project row) | above -0.3 V | -0.096 V | ff, -40 and 105 C | met |
| Lowest DAC bottom plate (project row) | above -0.3 V | -0.242 V (B6, at switch turn-off) | ff, -40 and 105 C | met |
| Pin current at 8.19 V (project row) | 13 uA | 11.5 uA | ff, -40 and 105 C | met |
| Comparator noise at X, estimate from .noise | 0.35 mV | 0.250 mV (0.202 at tt, 0.165 at ss) | tt, ss, ff | met |
| SNDR, model | at least 55 dB | no model yet | | open |
| Model agreement | 1 LSB | no model yet | | open |

The SFDR figures come from `signoff sim signoff/carvolt.toml frontend --corner CORNER --samples 0`. The frontend bench puts each sample's code on the DAC and reads the residue at X before R15, where the converter decides (see the design notes).

The stress rows come from `signoff sim signoff/carvolt.toml stress --corner ff --samples 0`, after the change to the DAC predrivers. The stress bench runs reset, one calibration and the input staircase with each level's code on the DAC lines and the latch clocked, and takes its device pairs from the netlist that ngspice expanded, so every transistor of the front end, the comparator and the control buffers is covered. It takes about 3 minutes of one core for each ff run. At ff the gate of a g5v0d10v5 device also sits up to 9.99 V below its drain with the device off. The drain rating covers that voltage, and the bench prints it beside gate_v. At tt the same bench reads 13.7 uA of pin current, above the 13 uA that the project row holds at ff (`signoff sim signoff/carvolt.toml stress --corner tt --at temp=27 --samples 0`).

`make sim CORNER=ff VDD=1.62 TEMP=105` reads all five levels within 0.5 LSB at 47.2 uA, with the reset switches boosted (see the design review, finding S1).

The convert bench took 6.9 minutes of one core at tt, 5.6 at ss and 8.3 at ff in `signoff sim signoff/carvolt.toml convert --corner CORNER --samples 0` on this machine, with the supplies ramped from zero. The frontend bench takes about 22 minutes of one core at tt and more than 25 minutes at ff, so the whole `.ci/run` took 34 minutes on 8 cores, more than the 30 minutes it aims at.

## Blocks

| Block | File | Content |
|---|---|---|
| hvswitch | `circuits/hvswitch.sp` | nfet_g5v0d10v5 sampling device in deep n-well, body on BP and well on VIN, boost capacitor holding the gate one supply above the input, series resistor limiting the rise of BP, stacked pull-down, BP-to-gate diode in its own well, boost supply clocked by CLK |
| holdcal | `circuits/holdcal.sp` | hold and calibration devices that ground BP |
| carray | `circuits/carray.sp` | 1,174 cap_mim_m3_1 units of 2 um by 2 um: 150 on BP, 512 to 1 on B9 to B0, one terminating unit, dummy ring |
| dacdrv | `circuits/dacdrv.sp` | bottom-plate inverters powered from VREF, boosted thick-oxide NMOS reset switches for X and Y, 4 pF Y capacitor, 100 pF of VREF decoupling |
| preamp | `circuits/preamp.sp` | resistively loaded NMOS pair, gain of 8 to 13 |
| latch | `circuits/latch.sp` | StrongARM latch, SR latch and output buffers |
| carvolt | `circuits/carvolt.sp` | top level, with the controller in d_cosim and kit standard cells buffering every control line and the clock |
| carvolt_ctrl | `rtl/carvolt_ctrl.sv` | controller, with its d_cosim wrapper `rtl/carvolt_ctrl_cosim.sv` |

## Interface

| Port | Direction | Range | Notes |
|---|---|---|---|
| VIN | input | 0 to 8.19 V | the rail |
| VREF | input | 1.2 V | its current is not counted as supply current |
| CLK | input | 16 MHz | one conversion takes 16 cycles. It must run for at least 0.5 us before RST_N rises, because the reset switches' gate is charged by a doubler on CLK |
| RST_N | input | VDD logic | must be low from power-up, release starts calibration |
| DOUT9..DOUT0 | output | VDD logic | corrected code, valid from R15 to the next R15 |
| DONE | output | VDD logic | one cycle high when DOUT is new, not during calibration |
| CALIBRATING | output | VDD logic | high during the four calibration conversions |
| VDD, VSS | supply | 1.62 to 1.98 V | |

## Use

You need the sky130A PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog 13 built with libvvp, Magic 8.3 and Netgen 1.5, Tcl 8.6 and GNU make. `make pictures` also needs KLayout.

`make sim CORNER=ss VDD=1.62 TEMP=-40` builds the controller and runs the whole converter in ngspice at one corner (tt, ss, ff, sf or fs, 1.62 to 1.98 V, -40 to 105 C). It prints the five codes, their errors and the supply current. An unknown corner or a supply outside the range stops before the simulation.

`make test` runs `signoff run` on every configuration in `signoff/`, prints the open items of `signoff/pending`, runs the project's own tests and ends with a line `N passed, N failed`. CI runs it through `.ci/run`.

`make layout` draws the capacitor array, the hold switches and the high-voltage switch in Magic from the kit's device generators (`layout/core.tcl`), writes `build/layout/carray.gds`, `build/layout/holdcal.gds` and `build/layout/hvswitch.gds`, and prints each cell's DRC error count, netgen LVS result and extraction time. It fails on any DRC error or LVS mismatch, and `make test` runs it first. The switch's well junctions are not drawn devices, so they stay in `circuits/hvswitch_wells.sp`, which is instanced beside the switch. `make pictures` redraws `doc/carray.png`, `doc/holdcal.png` and `doc/hvswitch.png` from the layout.

`make model` and `make flow` are not built yet and stop with a message. They are listed in `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which judges the benches against the limits of the specification at the tt, ss (1.62 V, -40 C) and ff (1.98 V, 105 C) corners and in a fixed-seed mismatch run. Only its last line, `SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, with its reason.
