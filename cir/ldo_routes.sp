* capacitance of the routes between the blocks, from signoff extract of the top level at f7db88b
* Written by layout/route_loads.py (make route-loads): each net's extracted capacitance in the drawn
* top level less what the blocks' own extractions hold on their pins.
.subckt ldo_routes GND x mg isns en enb nbias pbias vcasn bgood
cx x GND 23.0f
cmg mg GND 7.1f
cisns isns GND 4.2f
cen en GND 18.3f
cenb enb GND 28.1f
cnbias nbias GND 30.5f
cpbias pbias GND 38.7f
cvcasn vcasn GND 26.1f
cbgood bgood GND 28.5f
.ends ldo_routes
