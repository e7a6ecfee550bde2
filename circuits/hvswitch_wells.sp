* High-voltage switch well junctions

.subckt hvswitch_wells VIN BP VSS

* Magic extracts no device for these junctions, so they sit beside the drawn switch, and every bench
* that holds the switch instances them. Each is its zero-bias capacitance from the kit's junction model,
* area and perimeter. The kit's diode models stall the transient at 105 C, because the internal node of
* their series resistance is stiff at any area. No junction here conducts while BP stays between -0.3 V
* and VIN, which the stress bench holds.

* Sampling well
CWELLS BP VIN 76f $ isolated p-well on BP in the deep n-well on VIN, 10 um x 15 um, 0.38 fF/um2 and 0.37 fF/um
CDEEPS VIN VSS 63f $ deep n-well on VIN to the substrate, 12 um x 17 um, 0.077 fF/um2 and 0.82 fF/um

* BP well
CDEEPB BP VSS 45f $ deep n-well on BP to the substrate, 10 um x 12 um

.ends hvswitch_wells
