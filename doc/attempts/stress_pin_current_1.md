# Pin current, attempt 1: narrower BP bus in the array

The array's BP bus was drawn 0.5 um wide instead of 0.8 um, centred 3.4 um under B9 instead of 1.4 um, and only from the first BP drop to the last (112 um instead of 196 um).

- Capacitance: BP to B9 from 54.6 to 42.7 fF, BP to the substrate from 60.9 to 56.9 fF (`signoff extract signoff/carvolt.toml carray`).
- Pin current at 8.19 V, ff and 105 C: from 14.28 uA to 14.15 uA against 13 uA, the corner that the row then ran at.
- Run: `signoff sim signoff/carvolt.toml stress --corner ff --samples 0`, drawn core extracted.
- Kept: yes.
