# Carvolt datasheet

Carvolt is a 10-bit, 1 MS/s successive-approximation ADC for SKY130 power-management chips. It converts a rail of 0 to 8.19 V taken straight from its pin, with no resistor divider, and runs from one 1.62 to 1.98 V supply. A high-voltage bootstrapped switch samples the pin onto the bottom plate of a 150-unit MIM capacitor, and a 1,024-unit binary DAC in the same array balances the charge on the common top plate. The full scale, 8.192 V or 8.0 mV a code, is set by the capacitor ratio and the 1.2 V reference. At power-up the converter converts ground four times over a 64-LSB pedestal and removes its own offset from every later code.

## Features

- 0 to 8.19 V input range on a 1.8 V supply, no divider and no load on the rail beyond the sampling charge
- nfet_g5v0d10v5 sampling device in deep n-well with its body on the capacitor side and its well on the pin, gate held one supply above the input
- bottom-plate sampling, so the switch's own charge injection does not reach the result
- offset calibration at power-up, total error within 0.5 LSB at every corner in transistor simulation
- 1 MS/s from a 16 MHz clock, 16 cycles a conversion
- about 62 uA from VDD at 1 MS/s, reference current excluded
- drawn core (switch, hold devices and capacitor array) in one Magic script, DRC and LVS clean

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
| RST_N | input | VDD logic | low from power-up, its rising edge starts the calibration |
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

At power-up, RST_N must stay low until the supplies and VREF are up and CLK has run for at least 0.5 us. The first rising edge after RST_N rises is R0 of the first of four calibration conversions, during which CALIBRATING is high, the switch stays off and DONE stays low. The first DONE follows 5 us after the release.

```
VDD, VREF  __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
CLK        ___||||||||||||||||||||||||||||||||||||||||||
RST_N      ________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                  >= 0.5 us |<- 4 calibrations, 4 us ->|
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

RESULTS_TABLE

## Supply current by block

BLOCK_TABLE

## Model records

The real-number model (`model/carvolt_model.sv`) runs the controller's own RTL around an analog model whose parameters come from block benches at the same corner: the capacitance of each DAC group, of the sampling capacitor and of the parasitics on the top plate, the switch's on-resistance over the input range, each DAC driver's high level, the reference step and its settling, the offset left by the reset switches, and the comparator's gain, offset and noise. The records below are too long for CI and come from `make records` (tables in `doc/records/`) and `make plots`.

RECORDS_TABLE

![Model output spectrum](spectrum.png)

![Model total error over the range](total_error.png)

![Model DNL and INL](linearity.png)

## Layout

LAYOUT_TEXT

![Capacitor array](carray.png)

![High-voltage switch](hvswitch.png)

![Hold and calibration devices](holdcal.png)

## Integration notes

VREF. The DAC inverters run from VREF, and dacdrv carries 100 pF of decoupling on it. The converter was simulated with VREF driven through 10 Ohm and 2 nH, which with the 100 pF forms a damped network of about 1 ns. The MSB trial draws VREFSTEP from that network, and the droop settles with a time constant of VREFTAU, well inside the 31 ns before the decision (model bench, extracted core, tt). A reference with more source impedance lengthens that settling and must still settle the worst step within the half cycle. The reference current is not part of the supply current above.

Clock. The X and Y reset switches are boosted by a doubler that CLK drives, so CLK must run for at least 0.5 us before RST_N rises. With the clock started only at the release, the reset gate reached 2.70 V at the first sample at ss and -40 C against the 2.6 V that the switch needs (`make sim CLOCK=release`, one run, schematic).

Pin current. Each sample charges the 150-unit sampling capacitor and the switch's side of BP from zero to VIN, so the pin draws a current in proportion to VIN and the sample rate. At 8.19 V and 1 MS/s it draws PINCURRENT (stress bench, extracted core, ff). Its source must settle the sample within the 219 ns tracking window. The figures were taken with 50 Ohm at the pin.

Reset. RST_N acts at once on every register of the controller. A reset asserted while TRACK is high lowers TRACK and raises HOLD at the same instant, so while the switch turns off the hold device can briefly load the pin. This case has not been simulated on transistors. Assert RST_N while the converter is idle, or allow for a short load on the rail.
