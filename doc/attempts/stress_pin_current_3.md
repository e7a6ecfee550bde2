# Pin current, attempt 3: narrower sampling device at the slow corner

With the row run at tt, ss and ff, the slow corner draws most, because its capacitors are largest. The sampling device was drawn 28 um wide in four fingers instead of 40 um, which shrinks its BP diffusion and the deep n-well and p-well on VIN that it sits in (p-well from 94.7 to 74.6 um2), in a scratch copy of the switch's layout script and schematic with the well junctions written again from the drawing.

- Pin current at 8.19 V, ss, 1.62 V and -40 C: from 18.25 uA to 18.12 uA against 13 uA.
- On-resistance at 8.19 V, ss: from 139.7 Ohm to 182.8 Ohm (`signoff sim signoff/core.toml switch_on --corner ss`, extracted).
- Run: `signoff sim signoff/carvolt.toml stress --corner ss --samples 0`, carray, holdcal, hvswitch, preamp and latch extracted, dacdrv a schematic.
- Kept: no, because it saves 0.7 % of the pin current for 31 % more on-resistance.

At ss the 150 sampling units alone are about 1.8 pF, which draws 14.7 uA at 8.19 V and 1 MS/s. No drawing of BP, the wells or the switch can bring the pin current under 13 uA at the slow corner while the sampling capacitor sets the full scale, so the row is out of reach of this design.
