ldo_modecmp block bench: trips, delays, static current, output levels, force inputs and power-up
.param vdd=1.8
.include cir/ldo_bias.sp
.include cir/ldo_modecmp.sp

* SUPPLY AND BIAS
vvin VIN 0 pwl(0 0 10u {vdd})
vhalf half 0 {vdd/2}
vmeas VIN vincmp 0
ibias VIN IBIAS 2u
rbias VIN IBIAS 50meg
vout VOUT 0 1.2
xbias VIN 0 IBIAS VOUT pbias vcasn bgood ldo_bias

* SENSE CURRENT
* 0.2 uA is the zero-load level. Slow ramps 0.5 to 4 uA and back over 40 us each, then 1 to 20 uA in 100 ns
* and 20 to 0.2 uA in 100 ns, then 200 uA for the force checks.
iisns 0 isns pwl(0 0.2u 20u 0.2u 21u 0.5u 61u 6u 66u 6u 106u 0.5u 110u 0.5u 110.1u 1u 112u 1u 112.1u 20u 114u 20u 114.1u 0.2u 130u 0.2u 130.1u 20u 130.5u 20u 130.6u 200u 141u 200u)
cisns isns 0 30f

* FORCE INPUTS
vf2 FORCE_2ST 0 pwl(0 0 120u 0 120.1u 1.2 130u 1.2 130.1u 0 136u 0 136.1u 1.2 141u 1.2)
vff FORCE_FVF 0 pwl(0 0 125u 0 125.1u 1.2 130u 1.2 130.1u 0 131u 0 131.1u 1.2 141u 1.2)

xcmp vincmp 0 VOUT isns IBIAS bgood FORCE_2ST FORCE_FVF en enb MODE ldo_modecmp

* NEXT STAGE
cen en 0 50f
cenb enb 0 50f
cmode MODE 0 100f

* A tight truncation tolerance keeps the edges within 1 ps of a run at 0.5 ns steps while the
* slow ramps take 20 ns steps, eight times faster than 2 ns steps throughout.
.options trtol=1

.control
save v(en) v(enb) v(mode) v(isns) v(half) i(vmeas)
tran 20n 141u

* TRIPS ON THE SLOW RAMPS
let t_up = -1
meas tran t_up when v(en)=v(half) rise=1 from=21u to=66u
if t_up > 0
  let trip_up_ua = 0.5 + (t_up - 21e-6) / 40e-6 * 5.5
  print trip_up_ua
end
let t_dn = -1
meas tran t_dn when v(en)=v(half) fall=1 from=66u to=110u
if t_dn > 0
  let trip_dn_ua = 6 - (t_dn - 66e-6) / 40e-6 * 5.5
  print trip_dn_ua
end
if t_up > 0 and t_dn > 0
  let hyst_ratio = trip_up_ua / trip_dn_ua
  print hyst_ratio
end
let v_trip = -1
meas tran v_trip find v(isns) when v(en)=v(half) rise=1 from=21u to=66u
if v_trip > 0
  let isns_trip_v = v_trip
  print isns_trip_v
end

* DELAYS ON THE FAST RAMPS
* Each delay runs from the moment the ramp passes the trip measured above.
let t_fup = -1
meas tran t_fup when v(en)=v(half) rise=1 from=112u to=114u
if t_fup > 0 and t_up > 0
  let delay_up_ns = (t_fup - 112e-6 - (trip_up_ua - 1) / 19 * 100e-9) * 1e9
  print delay_up_ns
end
let t_fdn = -1
meas tran t_fdn when v(en)=v(half) fall=1 from=114u to=120u
if t_fdn > 0 and t_dn > 0
  let delay_dn_ns = (t_fdn - 114e-6 - (20 - trip_dn_ua) / 19.8 * 100e-9) * 1e9
  print delay_dn_ns
end

* STATIC CURRENT
let i_fvf = -1
meas tran i_fvf avg i(vmeas) from=15u to=20u
let i_2st = -1
meas tran i_2st avg i(vmeas) from=63u to=66u
if i_fvf > 0 and i_2st > 0
  let iq_fvf_ua = i_fvf * 1e6
  let iq_2st_ua = i_2st * 1e6
  let iq_ua = max(iq_fvf_ua, iq_2st_ua)
  print iq_fvf_ua iq_2st_ua iq_ua
end
let i_f2 = -1
meas tran i_f2 avg i(vmeas) from=123u to=124.5u
if i_f2 > 0
  let iq_force_2st_ua = i_f2 * 1e6
  print iq_force_2st_ua
end

* OUTPUT LEVELS
* FVF mode at 19 us, two-stage mode at 65 us
let v_en_lo = -1
meas tran v_en_lo find v(en) at=19u
let v_en_hi = -1
meas tran v_en_hi find v(en) at=65u
let v_enb_hi = -1
meas tran v_enb_hi find v(enb) at=19u
let v_enb_lo = -1
meas tran v_enb_lo find v(enb) at=65u
let v_mode_lo = -1
meas tran v_mode_lo find v(mode) at=19u
let v_mode_hi = -1
meas tran v_mode_hi find v(mode) at=65u
if v_en_lo > -0.5 and v_en_hi > -0.5 and v_enb_hi > -0.5 and v_enb_lo > -0.5 and v_mode_lo > -0.5 and v_mode_hi > -0.5
  let en_low_v = v_en_lo
  let en_high_v = v_en_hi
  let enb_high_v = v_enb_hi
  let enb_low_v = v_enb_lo
  let mode_low_v = v_mode_lo
  let mode_high_v = v_mode_hi
  print en_low_v en_high_v enb_high_v enb_low_v mode_low_v mode_high_v
end

* FORCE INPUTS
* en with FORCE_2ST alone and both forces at 0.2 uA, then FORCE_FVF alone and both forces at 200 uA
let v_f2 = -1
meas tran v_f2 find v(en) at=124.5u
let v_fb_lo = -1
meas tran v_fb_lo find v(en) at=129.5u
let v_ff = -1
meas tran v_ff find v(en) at=135.5u
let v_fb_hi = -1
meas tran v_fb_hi find v(en) at=140.5u
if v_f2 > -0.5 and v_fb_lo > -0.5 and v_ff > -0.5 and v_fb_hi > -0.5
  let en_force_2st_v = v_f2
  let en_force_both_low_v = v_fb_lo
  let en_force_fvf_v = v_ff
  let en_force_both_high_v = v_fb_hi
  print en_force_2st_v en_force_both_low_v en_force_fvf_v en_force_both_high_v
end
let v_200 = -1
meas tran v_200 find v(isns) at=131u
if v_200 > 0
  let isns_200ua_v = v_200
  print isns_200ua_v
end

* POWER-UP
* Peak of en while VIN ramps and settles, and its level after
let v_pk = -1
meas tran v_pk max v(en) from=0 to=14u
let v_pu = -1
meas tran v_pu find v(en) at=14u
if v_pk > -0.5 and v_pu > -0.5
  let powerup_en_peak_v = v_pk
  let powerup_en_v = v_pu
  print powerup_en_peak_v powerup_en_v
end
.endc
.end
