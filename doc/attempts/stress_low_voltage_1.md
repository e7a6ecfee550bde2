# Stress on 1.8 V devices, attempt 1: latch clock gate as nand2b

The latch clock gate was built as a nand2b, whose stack is NMOS, in place of the or2b, whose inner PMOS node floated between two off devices on clock edges.

- Before: 2.447 V at ff and -40 C, inner PMOS of the or2b.
- After: 2.402 V at ff and -40 C, inner NMOS of the nand2b.
- Run: `signoff sim signoff/carvolt.toml stress --corner ff --samples 0`, carray and holdcal extracted, the other blocks schematics, kit cells from their extracted layout.
- Kept: yes.
