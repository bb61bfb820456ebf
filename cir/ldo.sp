* aarfvfregulator top level
.subckt ldo VIN GND VOUT VSNS VREF IBIAS FORCE_2ST FORCE_FVF MODE
xbias VIN GND IBIAS VOUT pbias vcasn bgood ldo_bias
xfvf VIN GND VOUT VSNS VREF x en enb IBIAS pbias vcasn vctrl vctrl bgood ldo_fvf $ the replica amplifier's follower output vamp joins vctrl here, so a bench can open the replica loop between the two pins
xstage2 VIN GND x mg enb IBIAS bgood ldo_stage2
xmodecmp VIN GND VOUT isns IBIAS bgood FORCE_2ST FORCE_FVF en enb MODE ldo_modecmp
xpass VIN GND VOUT VOUT x mg isns ldo_pass $ M_MAIN's drain pin VMAIN joins VOUT here
xroutes GND x mg isns en enb IBIAS pbias vcasn bgood ldo_routes
.ends ldo
