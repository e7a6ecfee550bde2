# Stress on 1.8 V devices, attempt 3: slower latch reset

The worst pair was the drain of the preamp's input device (OUTN) to its body. When the StrongARM resets at the rising edge after a decision, its integration and regeneration nodes rise from ground to VDD in about 0.4 ns and kick both preamp outputs up through the latch's input devices. With a large residue one preamp output already sits at VDD, so the kick takes it past the rail (1.965 V to 2.327 V at ff and 105 C in a copy of the stress deck, schematic comparator). The four reset PMOS of the latch were lengthened from 0.15 um to 1 um, so the reset edge takes about 1 ns and the preamp's own load bleeds part of the kicked charge.

- Before: OUTN at 2.265 V at ff and -40 C and 2.257 V at 105 C, worst pair of the front end the nand2b's inner NMOS at 2.410 V at ff and -40 C and the kit buf_1 after the latch at 2.277 V at 105 C.
- After: OUTN at 2.154 V at ff and -40 C and 2.155 V at 105 C. The worst pair is the nand2b's inner NMOS at 2.309 V at ff and -40 C and 2.369 V at 105 C.
- Run: `signoff sim signoff/carvolt.toml stress --corner ff --samples 0`, carray, holdcal, hvswitch, preamp and latch extracted, dacdrv a schematic.
- Kept: yes. The latch still decides 2 mV within 1.5, 2.6 and 1.0 ns at tt, ss and ff (row `latch_decision` of `signoff/core.toml`).

Other changes were tried in the same copy of the stress deck and not kept, because each cost the preamp speed or headroom for less than the rail overshoot it removed: 34 fF from each preamp output to VSS (OUTN 2.178 V alone, 2.101 V with this attempt), a latch input pair of half the width (2.123 V with this attempt), and a 5 uA current sink on each preamp output (1.906 V with this attempt, but the output common mode falls by 0.26 V, which starves the latch's NMOS input pair at ss and 1.62 V).

Every CMOS output that a fast input edge pushes past its rail through the gate-to-drain capacitance, and every stack node that floats between two off devices, exceeds a row that equals the highest supply. After three attempts at the worst device the worst pair moved to the nand2b's stack node, where the first attempt had left it, so the row is out of reach of this design.
