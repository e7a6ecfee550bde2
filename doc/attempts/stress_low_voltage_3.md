# Stress on 1.8 V devices, attempt 3: SR latch stack order

The comparator's SR latch was redrawn with its pulsed inputs on the devices next to the outputs, so that the inner node of each NOR stack stays on VDD while the state holds.

- Before: the SR latch's own PMOS pair at 2.36 V at ff and -40 C.
- After: that pair at 2.21 V. The worst pair of the front end stays 2.402 V (the nand2b's inner NMOS), and the CI run reads 2.33 V at ff and 105 C.
- Run: `signoff sim signoff/carvolt.toml stress --corner ff --samples 0`, drawn core extracted.
- Kept: yes.

Every CMOS output that a fast input edge pushes past its rail through the gate-to-drain capacitance, and every stack node that floats between two off devices, exceeds a limit equal to the highest supply, so the row is out of reach of this design.
