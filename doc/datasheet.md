# Carvolt datasheet

Carvolt is a 10-bit, 1 MS/s successive-approximation ADC for SKY130 power-management chips. It converts a rail of 0 to 8.19 V taken straight from its pin, with no resistor divider, and runs from one 1.62 to 1.98 V supply. A high-voltage bootstrapped switch samples the pin onto the bottom plate of a 150-unit MIM capacitor, and a 1,024-unit binary DAC in the same array balances the charge on the common top plate. The full scale, 8.192 V or 8.0 mV a code, is set by the capacitor ratio and the 1.2 V reference. At power-up the converter converts ground four times over a 64-LSB pedestal and removes its own offset from every later code.

## Features

- 0 to 8.19 V input range on a 1.8 V supply, no divider and no load on the rail beyond the sampling charge
- nfet_g5v0d10v5 sampling device in deep n-well with its body on the capacitor side and its well on the pin, gate held one supply above the input
- bottom-plate sampling, so the switch's own charge injection does not reach the result
- offset calibration at power-up, total error within the specification's 3 LSB at tt, ss and ff on transistors, and 1.32 LSB at most over 64 levels in the model
- 1 MS/s from a 16 MHz clock, 16 cycles a conversion
- about 69 uA from VDD at 1 MS/s at tt, reference current excluded
- every analog block drawn by its own Magic script, DRC and LVS clean, well nets checked from the drawing

## Block diagram

```
 VIN ──[hvswitch]──┬── BP ─┐                    ┌─ X ──[preamp]══[latch]──► comparator
                   │       └─ carray ───────────┤   ┌─ Y ──┘                  │
             [holdcal]        150 + 1,024 units │   │                         ▼
                   ┴          bottoms B9..B0 ◄──┴─[dacdrv]◄── D9..D0, TOPRST ── carvolt_ctrl
```

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| VIN | analog input | 0 to 8.19 V | the rail to convert |
| VREF | analog input | 1.2 V | reference, see the integration notes |
| CLK | input | 16 MHz | conversion clock, one conversion every 16 cycles |
| RST_N | input | VDD logic | asynchronous to CLK, low from power-up, resets at once, released on the second rising CLK edge after it rises |
| DOUT9..DOUT0 | output | VDD logic | corrected code, valid from R15 to the next R15 |
| DONE | output | VDD logic | high for one cycle from R15 when DOUT is new |
| CALIBRATING | output | VDD logic | high during the four calibration conversions |
| VDD, VSS | supply | 1.62 to 1.98 V | |

## Timing

One conversion takes 16 clock cycles of 62.5 ns. Rk is the rising edge that starts cycle k, and Fk the falling edge in its middle. The pin is tracked from F0 to F4, and the sample is fixed at R4, when TOPRST releases the top plate. The search trials bit 9 at R5 and bit 0 at R14, and each decision is taken by the latch while the clock is low and stored at the next rising edge. The corrected code appears on DOUT at R15, with DONE.

```
cycle        0 1 2 3 4 5 6 7 8 9 101112131415
CLK          -_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_
TOPRST       --------______________________--
HOLD         __________----------------------
TRACK/CAL    _--------_______________________
latch clock  -----------_-_-_-_-_-_-_-_-_-_--
DONE         ______________________________--
DAC          reset     9 8 7 6 5 4 3 2 1 0 rs
```

HOLD grounds the sampling capacitor's bottom plate from R5 to the next R0 and never overlaps TRACK. The DAC is reset at R15 while HOLD still holds the bottom plate. Bits 9 to 7 fall 4 to 9 ns after R15, once the top-plate reset switch conducts, so the bottom plates stay above -0.3 V.

At power-up, RST_N must stay low until the supplies and VREF are up and CLK has run for at least 0.5 us. RST_N is asynchronous to CLK. A low level resets the controller at once: TRACK and CAL fall, HOLD is low, TOPRST holds the top plates and the DAC takes its calibration pedestal. A synchroniser of two flip-flops releases the reset on the second rising edge after RST_N rises, and the third rising edge is R0 of the first of four calibration conversions, during which CALIBRATING is high, the switch stays off and DONE stays low. A release within a few tenths of a nanosecond of a rising edge may be taken one edge later, which moves every later conversion by one cycle and changes nothing else. A calibration result more than 15 LSB from the pedestal is refused and that conversion is made again, at most four times, so CALIBRATING may stay high for up to eight conversions. The first DONE follows about 5.1 us after the release.

A reset may be asserted at any time. Because HOLD stays low in reset, the hold device never conducts while the sampling switch is still turning off, and BP is grounded again by CAL at F0 of the first calibration.

```
VDD, VREF  __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
CLK        ___||||||||||||||||||||||||||||||||||||||||||
RST_N      ________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                  >= 0.5 us |2 edges|<- 4 calibrations ->|
CALIBRATING ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____
DONE       ______________________________________________|‾|___
```

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 105 | C |
| VREF | | 1.2 | | V |
| VIN | 0 | | 8.19 | V |
| CLK frequency | | 16 | | MHz |
| CLK running before RST_N rises | 0.5 | | | us |
| Source resistance at VIN (as simulated) | | 50 | | Ohm |

The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 105 C, resistors and capacitors low).

## Electrical characteristics

Each figure gives its limit, the corners it covers and what it comes from. "Extracted" means every analog block (the switch, the hold devices, the capacitor array, the DAC drivers, the preamp and the latch) and the kit's standard cells simulated from their Magic extraction, with the switch's well junctions written from its drawn wells and estimated wires between the blocks. Unless noted, the figures come from the CI run of commit f6c1b80 (`signoff run signoff/carvolt.toml` and `signoff run signoff/core.toml`).

| Parameter | Conditions | Value | Limit | Source |
|---|---|---|---|---|
| Resolution | | 10 bits | | |
| Full scale | VREF = 1.2 V | 8.192 V, 8.0 mV a code | | design |
| Total error after calibration | five levels 0.2 to 7.8 V, tt, ss, ff | 0.5 LSB at each | 3 LSB | extracted |
| Total error after calibration | five levels, tt | 0.5 LSB | 1.5 LSB | extracted |
| Total error after calibration | five levels, 8 mismatch samples at tt | 0.5 to 1.0 LSB | 3 LSB | extracted |
| Total error after calibration | five levels, ff at 1.62 V and 105 C, ss at 1.62 V and 105 C | 0.5, 0.5 LSB | 3 LSB | extracted |
| Total error after calibration | five levels, reset released 0.1 ns before a rising edge, tt | 1.0 LSB | 3 LSB | extracted, `make sim RELEASE=edge` |
| Total error after calibration | 64 levels 0.05 to 8.15 V, tt, ss, ff | 0.96, 0.96, 1.32 LSB | | model, `make records` at 0f5b0c6 |
| Calibration code shift | tt, ss, ff and 8 mismatch samples | 1, 1, 0 LSB, 0 to 3 LSB | 15 LSB | extracted |
| SNDR | 0.2 to 7.8 V sine near 491 kHz, tt, ss, ff | 59.87, 59.98, 59.08 dB | 55 dB (58 dB stretch) | model |
| Model against transistors | five levels, tt, ss, ff | 0, 0, 1 LSB | 1 LSB | model and extracted |
| DNL, INL | 65,536-sample histogram, tt, ss, ff | 0.26 LSB, 0.24 LSB at most | | model, `make records` at 0f5b0c6 |
| Front-end SFDR | 0.2 to 7.8 V sine near 490 kHz, 128 samples, tt, ss, ff | 81.95, 85.86, 84.92 dB | 62 dB | extracted, CI's settings, which read low |
| Front-end SFDR | the same at tt, reltol=3e-5, 2 ns step, no bypass | 86.62 dB | | extracted, one recorded run |
| Comparator noise at X | tt, ss, ff | 0.179, 0.150, 0.217 mV rms | 0.35 mV | estimate from .noise, extracted |
| Comparator input offset | preamp alone, 8 mismatch samples at tt, ss and ff | 1.12 mV at most | 15 mV | extracted |
| Latch decision on 2 mV | tt, ss, ff | 1.47, 2.57, 1.04 ns | 10 ns | extracted |
| MSB trial settling at X to 0.5 mV | tt, ss, ff | 9.63, 13.44, 7.41 ns | 15.6 ns | extracted |
| Supply current at 1 MS/s | tt, reference current excluded | 68.6 uA | 300 uA | extracted |
| Supply current at 1 MS/s | ss, ff | 53.4, 89.0 uA | | extracted |
| Supply current with the controller | tt, controller from the flow's power report | 108.4 uA | 300 uA | extracted and flow |
| Largest g5v0d10v5 gate-to-channel voltage | ff at -40 and 105 C, 0 to 8.19 V | 4.21 V | 5.5 V | extracted |
| Largest g5v0d10v5 drain-to-source voltage | ff at -40 and 105 C, 0 to 8.19 V | 8.26 V | 10.5 V | extracted |
| Largest voltage on a 1.8 V device | ff at -40 and 105 C, 0 to 8.19 V | 2.39 V | 1.98 V (project row) | extracted, unmet |
| Pin current at 8.19 V, 1 MS/s | tt, ss, ff | 15.89, 18.25, 13.80 uA | 13 uA (project row) | extracted, unmet |
| Lowest BP and lowest DAC bottom plate | tt, ss, ff from power-up, 0 to 8.19 V | -0.088 V, -0.232 V at worst (ff) | -0.3 V (project rows) | extracted |
| HOLD or CAL high while the switch conducts | reset in tracking at 8.19 V, ff | 0 ns | 0 ns (project row) | extracted |
| Switch on-resistance at 8.19 V | tt, ss, ff | 113.4, 139.7, 115.1 Ohm | 300 Ohm | extracted cell alone |
| Hold settling of BP from 8.19 V to 2 mV | tt, ss, ff | 6.1, 9.0, 4.6 ns | 31.25 ns | extracted cell alone |
| DAC over sampling capacitance, error from 1024/150 | tt, ss, ff | +0.019, +0.015, +0.023 % | 0.05 % | extracted cell alone |
| Controller timing slack, 5 % derate | slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), setup and hold | 11.55 and 0.22 ns, 17.56 and 0.10 ns | 0 ns | flow |
| Reset release, recovery and removal slack | slow and fast | 29.84 and 0.22 ns, 30.39 and 0.10 ns | 0 ns | flow |

The offset correction removes a whole number of codes, so a fraction of an LSB of offset remains in every code. Three of the five levels of the total-error rows (0.2, 4.0 and 7.8 V) lie on a code edge and two (2.1 and 5.9 V) halfway between two edges, so they read 0.5 or 1.0 LSB according to the side of an edge on which that remainder falls. At an arbitrary level the error lies between 0.5 and 1 LSB before any nonlinearity, and the model reads up to 1.32 LSB over 64 levels (`make records` at 0f5b0c6).

The controller subtracts the calibrated offset s from the raw code and limits the result to 0 to 1023. A positive s leaves the top s codes unused and a negative s the bottom |s| codes, so an input within s LSB of full scale reads 1023 - s. Because s is the rounded mean of the four calibration code shifts, it is no larger than the code shift row, 0 to 3 LSB over the mismatch samples (extracted, CI runs of f6c1b80 and f5bdcea).

The 1.8 V device row and the pin current row are the project's own and are unmet after three recorded attempts each (`doc/attempts/`). The model records come from the model of commit 0f5b0c6, before every block was drawn.

## Supply current by block

The table splits the supply current at 1 MS/s over the blocks, averaged over the five conversions of the convert bench at tt, with the drawn core and the kit's standard cells extracted. It comes from one run of the convert bench's tt deck with a sense source in each block's VDD line, outside CI, at commit 8553557, before dacdrv, the preamp and the latch were drawn. With every block drawn the convert bench reads 68.6 uA in all (CI run of f6c1b80), and the split was not measured again. The controller's share comes from the flow's power report at 16 MHz (typical Liberty, 1.8 V), because the transistor benches run the controller in d_cosim, and it is now 39.8 uA.

| Block | Current |
|---|---|
| preamp and its bias | 48.2 uA |
| hvswitch boost and phase logic | 8.0 uA |
| clock buffers | 2.3 uA |
| dacdrv from VDD (reset-gate doubler, predrivers) | 1.4 uA |
| latch, SR latch and output stage | 1.4 uA |
| control-line buffers and latch clock gate | 0.6 uA |
| output buffers | 0.2 uA |
| Sum on transistors | 62.0 uA |
| controller, from the flow | 37.5 uA |
| Total | 99.5 uA |

VREF delivered 10.3 uA in the same run, mostly the DAC's charge, which is not part of the supply current.

## Model records

The real-number model (`model/carvolt_model.sv`) runs the controller's own RTL around an analog model whose parameters come from block benches at the same corner: the capacitance of each DAC group, of the sampling capacitor and of the parasitics on the top plate, the switch's on-resistance over the input range, each DAC driver's high level, the reference step and its settling, the offset left by the reset switches, and the comparator's gain, offset and noise. The records below are too long for CI and come from `make records` at commit 0f5b0c6 (tables in `doc/records/`) and `make plots`.

| Record (model) | tt | ss | ff |
|---|---|---|---|
| SNDR, 0.2 to 7.8 V sine near 491 kHz, 1,024 samples | 59.61 dB | 59.94 dB | 58.79 dB |
| SNDR from 12.7 to 491 kHz at -0.65 dBFS | 59.2 to 59.6 dB | 59.8 to 60.1 dB | 58.4 to 58.8 dB |
| SNDR at -6.67 dBFS and -20.65 dBFS | 53.8, 39.3 dB | 54.0, 40.0 dB | 53.0, 38.5 dB |
| DNL, worst, 65,536-sample histogram | 0.24 LSB | 0.26 LSB | 0.26 LSB |
| INL, worst, endpoint fit | 0.22 LSB | 0.20 LSB | 0.24 LSB |
| Missing codes | 0 | 0 | 0 |
| Total error, 64 levels from 0.05 to 8.15 V | 0.96 LSB | 0.96 LSB | 1.32 LSB |

The histogram holds about 64 samples a code, so its own counting noise is near 0.12 LSB rms. Its end codes are those that the calibrated offset leaves in use, as the electrical characteristics describe. The model holds no mismatch.

![Model output spectrum](spectrum.png)

![Model total error over the range](total_error.png)

![Model DNL and INL](linearity.png)

## Layout

Every analog block is drawn, each by its own Magic script in `make layout`, with zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match, and the net of every deep n-well and isolated p-well checked against the schematic. The controller has been through the OpenROAD flow as a separate block. The top level is not drawn yet, so the wires between the blocks carry estimated capacitances in `circuits/carvolt.sp`.

| Cell | Width | Height | Area | Matching |
|---|---|---|---|---|
| carray | 199.7 um | 147.3 um | 0.029 mm2 | common centroid by columns, dummy ring |
| hvswitch | 220.9 um | 83.7 um | 0.018 mm2 | sampling device alone in its wells |
| holdcal | 8.2 um | 10.3 um | 84 um2 | |
| dacdrv | 421.0 um | 213.2 um | 0.090 mm2 | drivers in bus order at the array's pitch, reset switches side by side |
| preamp | 27.5 um | 112.0 um | 3,086 um2 | input pair ABBA ABBA with end dummies, loads side by side with dummies |
| latch | 29.1 um | 43.9 um | 1,277 um2 | StrongARM core mirrored about its axis |
| carvolt_ctrl (routed, flow) | 95.0 um | 95.0 um | 0.009 mm2 | |

![Capacitor array](carray.png)

![High-voltage switch](hvswitch.png)

![Hold and calibration devices](holdcal.png)

![DAC drivers and VREF decoupling](dacdrv.png)

![Preamplifier](preamp.png)

![Latch](latch.png)

## Integration notes

VREF. The DAC inverters run from VREF, and dacdrv carries 100 pF of decoupling on it. The converter was simulated with VREF driven through 10 Ohm and 2 nH, which with the 100 pF forms a damped network of about 1 ns. The MSB trial draws a step of 9.52 mV from that network at tt, and the droop settles with a time constant of 4.3 ns, well inside the 31 ns before the decision. The step is largest at ff (10.5 mV, 3.3 ns) and the settling slowest at ss (7.8 mV, 6.1 ns). These figures come from the model bench's reference deck with every block extracted, in the CI run of commit f5bdcea. A reference with more source impedance lengthens that settling and must still settle the worst step within the half cycle. The reference current is not part of the supply current above.

Clock. The X and Y reset switches are boosted by a doubler that CLK drives, so CLK must run for at least 0.5 us before RST_N rises. With the clock started only at the release, the reset gate reached 2.70 V at the first sample at ss and -40 C against the 2.6 V that the switch needs (`make sim CORNER=ss VDD=1.62 TEMP=-40 CLOCK=release`, one run, extracted array and hold devices with the switch as a schematic).

Pin current. Each sample charges the 150-unit sampling capacitor and the switch's side of BP from zero to VIN, so the pin draws a current in proportion to VIN and the sample rate. At 8.19 V and 1 MS/s it draws 18.25 uA at ss, the worst corner because its capacitors are largest, 15.89 uA at tt and 13.80 uA at ff (stress bench, every block extracted), more than the 13 uA that the project aims at. Its source must settle the sample within the 219 ns tracking window. The figures were taken with 50 Ohm at the pin.

Reset. RST_N acts at once and is released through the controller's synchroniser, so it needs no timing against CLK. A reset asserted in the middle of tracking with 8.19 V on the pin turns the switch off 2.0 ns after TRACK falls, while HOLD and CAL stay low until the next calibration, and the pin current peaks at 1.55 mA between the reset and the next calibration (reset bench at ff, 1.98 V and 105 C, every block extracted, CI run of f6c1b80).
