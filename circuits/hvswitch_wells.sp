* High-voltage switch well junctions

.subckt hvswitch_wells VIN BP VSS

* Magic extracts no device for these junctions, so they sit beside the drawn switch, and every bench
* that holds the switch instances them. The kit's diode models stall the transient at 105 C, because
* the internal node of their series resistance is stiff at any area. Each junction is therefore the
* capacitance that moves the same charge as the kit's model, area and perimeter, from zero to 8.19 V
* of reverse bias, less the 0.12 fF/um2 that Magic already extracts for the same well in the drawn
* switch. No junction here conducts while BP stays between -0.3 V and VIN, which the stress bench holds.

* Sizes are as drawn. A p-well is the area inside its n-well ring, and a deep n-well its own layer.

* Sampling well
CWELLS BP VIN 18.1f $ isolated p-well on BP in the deep n-well on VIN, 6.7 um x 14.13 um (94.7 um2, 41.7 um), 29.5 fF in all, 51.8 fF at zero bias
CDEEPS VIN VSS 15.0f $ deep n-well on VIN to the substrate, 9.9 um x 17.33 um (171.6 um2, 54.5 um), 35.6 fF in all, 57.8 fF at zero bias

* BP well
CDEEPB BP VSS 14.1f $ deep n-well on BP to the substrate, 14.98 um x 11.33 um (169.7 um2, 52.6 um), 34.5 fF in all, 56.1 fF at zero bias

.ends hvswitch_wells
