* three fingers of one device in both orientations, a shorted dummy, a device on another gate,
* one of another length, and two wiring capacitors
.subckt cell VIN GND VOUT x y
X0 VOUT x VIN VIN sg13_hv_pmos ad=1p pd=4u as=2p ps=5u w=3u l=0.4u pre_layout=0
X1 VIN x VOUT VIN sg13_hv_pmos ad=3p pd=6u as=0.5p ps=2u w=3u l=0.4u pre_layout=0
X2 VOUT x VIN VIN sg13_hv_pmos ad=1p pd=4u as=2p ps=5u w=6u l=0.4u ng=2 pre_layout=0
X3 VIN VIN VIN VIN sg13_hv_pmos ad=9p pd=9u as=9p ps=9u w=3u l=0.4u pre_layout=0
X4 VOUT y VIN VIN sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.4u pre_layout=0
X5 VOUT x VIN VIN sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.8u pre_layout=0
Cw0 GND x 1.5e-15
Cw1 VIN VOUT 2e-15
.ends cell
