# Stress on 1.8 V devices, attempt 1: kit cells from their extracted layout

The kit's standard cells were simulated from their own extracted layout instead of their SPICE netlists, which carry no diffusion areas, so that the inner nodes of their stacks hold charge.

- Before: 2.461 V at ff and -40 C, 2.355 V at 105 C, across the inner PMOS of the or2b cell that gates the latch clock.
- After: 2.447 V at ff and -40 C, across the same device.
- Run: `signoff sim signoff/carvolt.toml stress --corner ff --samples 0`, drawn core extracted.
- Kept: yes.
