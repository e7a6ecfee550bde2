* Well junctions of hvswitch
* Written by scripts/wells.tcl from the drawn wells (make wells), do not edit.

.subckt hvswitch_wells VIN BP VSS

* Magic extracts no device for these junctions, so they sit beside the drawn cell, and every bench
* that holds the cell instances them. The kit's diode models stall the transient at 105 C, because
* the internal node of their series resistance is stiff at any area. Each junction is therefore the
* capacitance that moves the same charge as the kit's model at tt, area and perimeter, from zero to
* 8.19 V of reverse bias, less the linear capacitance that Magic already extracts for the same well.
* No junction here conducts while BP stays between -0.3 V and VIN, which the stress bench holds.

CDEEP_VIN VSS VIN 15.03f $ deep n-well on VIN to the substrate, 171.6 um2 and 54.5 um, 35.6 fF in all
CPWELL_BP_VIN BP VIN 18.13f $ isolated p-well on BP in the deep n-well on VIN, 94.7 um2 and 41.7 um, 29.5 fF in all
CDEEP_BP VSS BP 14.17f $ deep n-well on BP to the substrate, 169.7 um2 and 52.6 um, 34.5 fF in all

.ends hvswitch_wells
