# Stress on 1.8 V devices, attempt 2: SR latch stack order

The comparator's SR latch was redrawn with its pulsed inputs on the devices next to the outputs, so that the inner node of each NOR stack stays on VDD while the state holds.

- Before: the SR latch's own PMOS pair at 2.36 V at ff and -40 C.
- After: that pair at 2.21 V. The worst pair of the front end stayed the nand2b's inner NMOS at 2.402 V at ff and -40 C.
- Run: `signoff sim signoff/carvolt.toml stress --corner ff --samples 0`, carray and holdcal extracted, the other blocks schematics.
- Kept: yes.

The later changes to BP's drawing and the array's substrate ring moved the worst pair to the preamp's input pair, at 2.32 V at ff and -40 C and 2.33 V at 105 C in the CI run of commit 8553557 (drawn core extracted). That is the figure that the third attempt starts from.
