* capacitance of the routes between the blocks, from signoff extract of the top level at 99cae83
* Written by layout/route_loads.py (make route-loads): each net's extracted capacitance in the drawn
* top level less what the blocks' own extractions hold on their pins.
.subckt ldo_routes GND x mg isns en enb IBIAS pbias vcasn bgood
cx x GND 22.8f
cmg mg GND 7.0f
cisns isns GND 4.2f
cen en GND 18.2f
cenb enb GND 27.9f
cIBIAS IBIAS GND 43.8f
cpbias pbias GND 38.8f
cvcasn vcasn GND 26.0f
cbgood bgood GND 29.2f
.ends ldo_routes
