# Pin current, attempt 3: well junctions at their drawn size

The well junctions in hvswitch_wells were sized from the drawn wells, less the capacitance that Magic already extracts for them.

- Capacitance: BP to VIN from 43 to 29.5 fF.
- Pin current at 8.19 V: 13.68 uA at ff and -40 C, 13.79 uA at ff and 105 C, against 13 uA.
- Run: `signoff sim signoff/carvolt.toml stress --corner ff --samples 0`, drawn core extracted.
- Kept: yes.

At ff the 150 sampling units and their landing coupling alone make 1.24 pF, which draws 10.2 uA at 8.19 V and 1 MS/s. The rest comes from BP wiring, the wells, the boost capacitor's bottom plate and the gate island, and the drawing cannot remove enough of it to reach 13 uA.
