# Pin current, attempt 2: VIN strips joined above the sampling device

The VIN strips of the sampling device were joined on a metal3 bar just above it and taken up by the deep n-well's ring tap, so that no VIN stub climbs beside a BP stub.

- Capacitance: BP to VIN from 31.4 to 23.6 fF (`signoff extract signoff/carvolt.toml hvswitch`).
- Pin current at 8.19 V, ff and 105 C: 14.05 uA against 13 uA.
- Run: `signoff sim signoff/carvolt.toml stress --corner ff --samples 0`, drawn core extracted.
- Kept: yes.
