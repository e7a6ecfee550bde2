* High-voltage switch well junctions

.subckt hvswitch_wells VIN BP VSS

* Magic extracts no device for these junctions, so they sit beside the drawn switch, and every bench
* that holds the switch instances them. The kit's diode models stall the transient at 105 C, because
* the internal node of their series resistance is stiff at any area, so each junction is the
* capacitance that moves the same charge as the kit's model, area and perimeter, from zero to 8.19 V
* of reverse bias. No junction here conducts while BP stays between -0.3 V and VIN, which the stress
* bench holds.

* Sampling well
CWELLS BP VIN 43f $ isolated p-well on BP in the deep n-well on VIN, 10 um x 15 um, 76 fF at zero bias
CDEEPS VIN VSS 39f $ deep n-well on VIN to the substrate, 12 um x 17 um, 63 fF at zero bias

* BP well
CDEEPB BP VSS 28f $ deep n-well on BP to the substrate, 10 um x 12 um, 45 fF at zero bias

.ends hvswitch_wells
