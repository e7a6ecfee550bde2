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

The figures below come from the `.ci/run` of commit f6c1b80 on a clean clone of this machine (8 cores), through `signoff run signoff/carvolt.toml` and `signoff run signoff/core.toml`. In that run all six analog cells (hvswitch, holdcal, carray, dacdrv, preamp and latch) and the kit's standard cells are simulated from their netlists extracted by Magic, with the switch's well junctions beside them as `scripts/wells.tcl` writes them from the drawn wells. Every transistor row is therefore judged with every analog block extracted. Only the wires between the blocks are estimates, in `circuits/carvolt.sp`, because the top level is not drawn yet. The model rows come from the real-number model, whose parameters the model bench takes from the same netlists at the same corner, and the controller rows from Icarus and the OpenROAD flow. The second column holds the figures of the CI run of commit 8553557, where only the core (hvswitch, holdcal and carray) was extracted and dacdrv, preamp and latch were schematics. Rows that are not met stand in `signoff/pending`.

| Row | Limit | Core extracted (8553557) | Every block extracted (f6c1b80) | Status |
|---|---|---|---|---|
| Total error, five levels, tt, ss, ff | within 3 LSB | 0.5, 0.5, 0.5 LSB | 0.5, 0.5, 0.5 LSB | met |
| Total error at typical | within 1.5 LSB | 0.5 LSB | 0.5 LSB | met |
| Total error, 8 mismatch samples at tt | within 3 LSB | 0.5 to 1.0 LSB | 0.5 to 1.0 LSB | met |
| Supply current at 1 MS/s, tt | 300 uA | 62.0 uA | 68.6 uA | met |
| Front-end SFDR, tt, ss, ff, CI's settings (device bypass) | at least 62 dB | 83.39, 82.52, 84.32 dB | 81.95, 85.86, 84.92 dB | met |
| g5v0d10v5 gate to channel and body, ff | 5.5 V | 4.48 V | 4.21 V | met |
| g5v0d10v5 drain to source, ff | 10.5 V | 8.61 V | 8.26 V | met |
| Comparator noise at X, estimate from .noise, tt, ss, ff | 0.35 mV | 0.202, 0.165, 0.250 mV (schematic comparator) | 0.179, 0.150, 0.217 mV | met |
| SNDR, model, tt, ss, ff | at least 55 dB | 59.61, 59.94, 58.79 dB | 59.87, 59.98, 59.08 dB | met, and the 58 dB stretch row too |
| Model against transistors, five levels, tt, ss, ff | within 1 LSB | 0, 0, 0 LSB | 0, 0, 1 LSB | met |
| Controller bench around the model, failed checks | 0 | 0 of 698 | 0 of 1,068 | met |
| Controller outputs unknown after reset, Icarus | 0 | 0 | 0 | met |
| Routing, DRC and antenna violations, OpenROAD flow | 0 | 0 | 0 | met |
| Setup and hold slack, slow corner, 5 % derate | at least 0 | 11.774 and 0.748 ns | 11.545 and 0.220 ns | met |
| Setup and hold slack, fast corner, 5 % derate | at least 0 | 17.558 and 0.216 ns | 17.561 and 0.100 ns | met |
| Controller current at 16 MHz (project row) | 50 uA | 37.5 uA | 39.8 uA | met |
| Supply current with the controller's share (project goal) | 300 uA | 99.5 uA | 108.4 uA | met |
| Calibration code shift (project row), tt, ss, ff and mismatch | 15 LSB | 1 LSB, 0 to 1 in the mismatch run | 1, 1, 0 LSB, 0 to 3 in the mismatch run | met |
| Total error at ff, 1.62 V, 105 C (project row) | within 3 LSB | 1.0 LSB | 0.5 LSB | met |
| Total error at ss, 1.62 V, 105 C (project row) | within 3 LSB | 0.5 LSB | 0.5 LSB | met |
| HOLD or CAL high while the switch conducts, reset in tracking at 8.19 V, ff (project row) | 0 ns | | 0 ns | met |
| Lowest BP, tt, ss, ff (project row) | above -0.3 V | -0.076 V at ff | -0.079, -0.068, -0.088 V | met |
| Lowest DAC bottom plate, tt, ss, ff (project row) | above -0.3 V | -0.227 V at ff | -0.211, -0.198, -0.232 V | met |
| 1.8 V device stress, ff (project row) | 1.98 V | 2.33 V | 2.39 V (nand2b of the latch clock, -40 C) | out of reach after three attempts |
| Pin current at 8.19 V, tt, ss, ff (project row) | 13 uA | 13.79 uA at ff | 15.89, 18.25, 13.80 uA | out of reach after three attempts |

The controller bench counts its checks over both clock starts (534 and 534). In the same CI run the convert bench read X's peak during the searches as 1.776, 1.791 and 1.754 V at tt, ss and ff, and the slowest trial settled within half an LSB 12.9, 6.6 and 18.0 ns before it is read. Its supply current was 53.4 uA at ss and 89.0 uA at ff. The reset bench turned the switch off 2.0 ns after TRACK fell, and HOLD or CAL first rose 661 ns later, with a pin current peak of 1.55 mA.

The front end's SFDR under CI's settings errs low. A run of the frontend bench at tt without device bypass and with a 2 ns maximum step read 87.19 dB at reltol=3e-4, 86.72 dB at 1e-4 and 86.62 dB at 3e-5, with the fifth harmonic largest at -86.6 dBc and the second at -92.4 dBc in the last, so the front end's figure is about 86.6 dB (design notes, "Front-end SFDR past its numerical floor").

The drawn cells are also held alone in `signoff/core.toml`, which passed whole in the same run (SIGNOFF PASS), with zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match for all six cells and its four planted faults caught. `signoff/carvolt.toml` ended SIGNOFF OPEN, with only the two rows of `signoff/pending` failing and both its planted faults caught: a DAC driver powered from VDD instead of VREF in the circuit and the drawing (`tests/faults/dac_bit8_on_vdd.patch`), which took the model's SNDR to 14.5 to 19.6 dB, and the offset correction's sign (`tests/faults/offset_sign.patch`), which the controller bench caught with 268 failed checks.

| Row (extracted cell alone) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Switch on-resistance at 8.19 V | 300 Ohm | 113.4 Ohm | 139.7 Ohm | 115.1 Ohm |
| BP from 8.19 V to within 2 mV after HOLD rises | 31.25 ns | 6.1 ns | 9.0 ns | 4.6 ns |
| DAC over sampling capacitance, error from 1024/150 | within 0.05 % | +0.019 % | +0.015 % | +0.023 % |
| Preamp input offset, 8 mismatch samples at each corner | 15 mV | 1.11 mV | 1.10 mV | 1.12 mV |
| Latch decision on +2 mV and -2 mV, slower of the two | 10 ns | 1.47 ns | 2.57 ns | 1.04 ns |
| X within 0.5 mV after D9 rises in the MSB trial | 15.6 ns | 9.63 ns | 13.44 ns | 7.41 ns |

| Planted fault (signoff/core.toml) | Caught by | Figure |
|---|---|---|
| Sampling group's bottom-plate joins under the X line (`sampling_joins_under_x`) | array_ratio | -1.69 to -2.43 % |
| Sampling device's body on VSS, circuit and drawing alike (`sampling_body_on_vss`) | switch_on_resistance | 799 to 93,365 Ohm |
| Turn-off device drawn in the sampling well (`turnoff_in_sampling_well`) | `make layout` | "XMOFF sits in p-well 'BP' over deep n-well 'VIN'" |
| Clock spur beside one regeneration node of the latch (`clock_beside_regp`) | latch_decision | 1000 ns, a wrong decision, at tt, ss and ff |

The 1.8 V device row equals the highest supply, so every CMOS output that a fast input edge pushes past its rail, and every stack node that floats between two off devices, misses it. The pin current is set by everything on BP that the pin charges each sample: at ss the 150 sampling units alone draw 14.7 uA. Both rows carry three recorded attempts (`doc/attempts/`, named by `out_of_reach` in `signoff/carvolt.toml`).

The whole `.ci/run` of commit f6c1b80 took 21.1 minutes on 8 cores and 117.9 minutes of CPU, while two single-threaded frontend runs of the design notes shared the machine. The CI run of commit 0f0acfe, after the cell scripts began to share their vias (the extracted netlists are the same), gave every figure above unchanged in 16.0 minutes and 98.7 minutes of CPU (97.2 user and 1.5 system) on an otherwise idle machine. In that run the longest benches are the three frontend runs, 8.1 to 8.7 minutes each, then the 13 convert runs at about 2.9 minutes each. By its CPU time the run needs about 50 minutes of two cores, inside CI's two-hour limit. This is an estimate, and no run was made on two cores. The CI run of commit f5bdcea, on a clean clone in a folder whose path has capitals, gave every figure above unchanged in 10.3 minutes and 60.4 minutes of CPU, with 538 tests passed and none failed.

The datasheet (`doc/datasheet.md`) gives the same figures with the model's records: linearity, SNDR against amplitude and frequency, and the total error over the range.

## Blocks

| Block | File | Content |
|---|---|---|
| hvswitch | `circuits/hvswitch.sp` | nfet_g5v0d10v5 sampling device in deep n-well, body on BP and well on VIN, boost capacitor holding the gate one supply above the input, series resistor limiting the rise of BP, stacked pull-down, diode-connected turn-off device in its own BP well, boost supply clocked by CLK. Drawn. |
| hvswitch_wells | `circuits/hvswitch_wells.sp` | the switch's well junctions, which Magic does not extract, written from the drawn wells by `scripts/wells.tcl` and instanced beside the switch |
| holdcal | `circuits/holdcal.sp` | hold and calibration devices that ground BP. Drawn. |
| carray | `circuits/carray.sp` | 1,174 cap_mim_m3_1 units of 2 um by 2 um: 150 on BP, 512 to 1 on B9 to B0, one terminating unit, dummy ring, substrate tie on VSS. Drawn. |
| dacdrv | `circuits/dacdrv.sp` | bottom-plate inverters powered from VREF, boosted thick-oxide NMOS reset switches for X and Y, 4 pF Y capacitor, 100 pF of VREF decoupling. Drawn. |
| preamp | `circuits/preamp.sp` | resistively loaded NMOS pair, gain of 8 to 13. Drawn. |
| latch | `circuits/latch.sp` | StrongARM latch, SR latch and output buffers. Drawn. |
| carvolt | `circuits/carvolt.sp` | top level, with the controller in d_cosim, kit standard cells buffering every control line and the clock, and estimated wires between the blocks. Not drawn. |
| carvolt_ctrl | `rtl/carvolt_ctrl.sv` | controller with its reset synchroniser, with its d_cosim wrapper `rtl/carvolt_ctrl_cosim.sv`, taken through OpenROAD by `make flow` (`flow/`, `scripts/flow.tcl`) |
| model | `model/carvolt_model.sv` | real-number model of the front end, DAC and comparator around the controller's RTL, with its parameter bench (`model/model.tcl`), agreement bench and records |

## Interface

| Port | Direction | Range | Notes |
|---|---|---|---|
| VIN | input | 0 to 8.19 V | the rail |
| VREF | input | 1.2 V | its current is not counted as supply current |
| CLK | input | 16 MHz | one conversion takes 16 cycles. It must run for at least 0.5 us before RST_N rises, because the reset switches' gate is charged by a doubler on CLK |
| RST_N | input | VDD logic | asynchronous to CLK. Low resets the controller at once. A synchroniser releases it on the second rising CLK edge after RST_N rises, and the next edge starts the first calibration. It must be low from power-up |
| DOUT9..DOUT0 | output | VDD logic | corrected code, valid from R15 to the next R15 |
| DONE | output | VDD logic | one cycle high when DOUT is new, not during calibration |
| CALIBRATING | output | VDD logic | high during the four calibration conversions |
| VDD, VSS | supply | 1.62 to 1.98 V | |

## Use

You need the sky130A PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog 13 built with libvvp, Magic 8.3 and Netgen 1.5, Tcl 8.6 and GNU make. `make pictures` also needs KLayout.

`make sim CORNER=ss VDD=1.62 TEMP=-40` builds the controller and the layout and runs the whole converter in ngspice at one corner (tt, ss, ff, sf or fs, 1.62 to 1.98 V, -40 to 105 C), with the six drawn cells from `signoff extract` and the kit's standard cells from their SPICE netlists. It prints the calibration code shifts, the applied offset, the reset switches' gate at the first sampling instant, the five raw and corrected codes, their errors, X's peak during the searches, the settling margin of the slowest trial and the supply current. `CLOCK=release` starts the clock at reset release instead of at power-up. `RELEASE=edge` releases RST_N 0.1 ns before a rising clock edge instead of at a falling edge. An unknown corner, clock start or release, or a supply outside the range, stops before the simulation.

`signoff sim signoff/carvolt.toml logic` runs the controller's testbench (`tests/logic_tb.sv`) in Icarus, with the controller's RTL inside the real-number model on the plan's parameters and an ideal comparator. It runs twice, with the clock from power-up and from reset release, and prints `failures` and `unknown_outputs` (outputs found X or Z 5 ns after any clock edge once reset is asserted). The bench plants comparator offsets through the model's own parameter and covers calibration with code shifts of +3 and -3 LSB, the rounding of the offset, refused calibration results, saturation at 0 and 1023, every edge of the timing table, DONE, CALIBRATING, the sampling window, resets in the middle of a conversion, and reset releases at 27 phases of the clock period, the edge itself included. It counts every instant at which HOLD or CAL is high while TRACK is, reset included. `make test-ctrl` still runs the older testbench of the controller alone. The planted fault `tests/faults/offset_sign.patch` adds the offset instead of subtracting it, and the logic row must catch it.

`make test` runs `signoff run` on every configuration in `signoff/`, prints the open items of `signoff/pending`, runs the project's own tests and ends with a line `N passed, N failed`. CI runs it through `.ci/run`.

`make layout` draws the six analog cells in Magic from the kit's device generators, one script a cell (`layout/carray.tcl`, `holdcal.tcl`, `hvswitch.tcl`, `dacdrv.tcl`, `preamp.tcl` and `latch.tcl`, with their shared primitives in `layout/common.tcl`). It writes `build/layout/CELL.gds` and prints each cell's DRC error count, netgen LVS result, well faults and extraction time. The well check reads the net of every deep n-well and isolated p-well from the drawing and compares it with the `* well` lines of the cell's schematic. The switch's well junctions are not drawn devices, so `scripts/wells.tcl` writes them from the drawn wells into `circuits/hvswitch_wells.sp`, which is instanced beside the switch. `make layout` fails on any DRC error, LVS mismatch or well fault, and when the drawn wells would write another `circuits/hvswitch_wells.sp`. `make wells` writes that file again. `make test` runs `make layout` first. `make pictures` redraws the cells' pictures in `doc/` from the layout.

`make flow` takes the controller through the stock OpenROAD flow (ORFS, platform sky130hd, configuration and constraints in `flow/`) in `build/flow`, then times the routed block at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, one at a time and with a 5 % derate. It prints the routing DRC, antenna and unrouted-net count as `violations`, the worst setup and hold slack at each corner, which include the recovery and removal checks of the reset synchroniser's output (printed alone too), and the controller's supply current at 16 MHz from the typical power report. RST_N itself is left untimed up to the synchroniser. It needs `$FLOW_HOME` and takes about 6 minutes of one core. The flow's own `make lvs` is not used.

`make model CORNER=ss` runs the model's parameter bench at one corner through `signoff sim`. Block benches on the extracted core and the schematics (`model/capacitance.sp`, `model/switch.sp`, `model/reference.sp` and the noise bench) give the capacitance of each DAC group, of the sampling capacitor and of the parasitics on X, the switch's on-resistance at five input levels and the fastest rise of BP, each DAC driver's high level, the VREF step of the MSB trial and its settling, the offset that the reset switches leave on X against Y, and the comparator's gain, offset and noise. `model/model.tcl` writes them to `parameters.txt` in the run folder, then runs the real-number model (`model/carvolt_model.sv`, with the controller's own RTL) on a coherent 0.2 to 7.8 V sine of 1,024 samples near 491 kHz and prints `sndr_db`. The agreement bench (`model/agreement.tcl`) converts the convert bench's five levels on the transistors and in the model at the same corner and prints the largest code difference as `error_lsb`.

`make records` runs the records that are too long for CI on the model at tt, ss and ff: a 16,384-sample code histogram for DNL and INL, SNDR against amplitude and frequency, the output spectrum, and the total error at 64 levels from 0.05 to 8.15 V. It writes the tables in `doc/records/`. `make plots` draws the datasheet's plots from them with gnuplot (`apt-get install gnuplot-nox`).

## Sign-off

The project needs the `signoff` command, which judges the benches against the limits of the specification at the tt, ss (1.62 V, -40 C) and ff (1.98 V, 105 C) corners and in a fixed-seed mismatch run. Only its last line, `SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, with its reason.
