* aarfvfregulator top level as drawn, for LVS: the wiring between the blocks is the extracted layout's
.subckt ldo VIN GND VOUT VSNS VREF IBIAS FORCE_2ST FORCE_FVF MODE
xbias VIN GND IBIAS VOUT pbias vcasn bgood ldo_bias
xfvf VIN GND VOUT VSNS VREF x en enb IBIAS pbias vcasn vctrl vctrl bgood ldo_fvf
xstage2 VIN GND x mg enb IBIAS bgood ldo_stage2
xmodecmp VIN GND VOUT isns IBIAS bgood FORCE_2ST FORCE_FVF en enb MODE ldo_modecmp
xpass VIN GND VOUT VOUT x mg isns ldo_pass
.ends ldo
