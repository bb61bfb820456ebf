* estimated capacitance of the routes between the blocks, until the top level is drawn
* Each is a Metal2 or Metal3 run across the floorplan at about 0.1 fF/um to ground and neighbours.
.subckt ldo_routes GND x mg isns en enb nbias pbias vcasn bgood
cx x GND 50f $ about 400 um from the fold in ldo_fvf to M_SUB's gate bar and to M2 in ldo_stage2
cmg mg GND 50f $ stage 2 to M_MAIN's gate bar, the longest gate route
cisns isns GND 30f $ the two sense drains in ldo_pass to the comparator's input diode
cen en GND 40f $ the comparator's drivers to both switch groups
cenb enb GND 40f
cnbias nbias GND 40f $ the bias bank fans out to every block
cpbias pbias GND 40f
cvcasn vcasn GND 20f $ ldo_fvf only
cbgood bgood GND 20f $ ldo_stage2 and ldo_modecmp
.ends ldo_routes
