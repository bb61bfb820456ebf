* capacitance of the routes between the blocks, from signoff extract of the top level at c1a63bd
* Written by layout/route_loads.py (make route-loads): each net's extracted capacitance in the drawn
* top level less what the blocks' own extractions hold on their pins.
.subckt ldo_routes GND x mg isns en enb IBIAS pbias vcasn bgood
cx x GND 23.4f
cmg mg GND 7.1f
cisns isns GND 4.2f
cen en GND 18.2f
cenb enb GND 28.1f
cIBIAS IBIAS GND 46.9f
cpbias pbias GND 30.5f
cvcasn vcasn GND 30.3f
cbgood bgood GND 30.3f
.ends ldo_routes
