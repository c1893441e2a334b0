talgap_startup with the core and the power-down block

* FAST RAMP, 0 TO VDD IN 10 US
VA1 VA1 0 pwl(0 0 10u {vdd})
VS1 VS1 0 pwl(0 0 10u {vdd})
EPDL1 PDL1 0 VA1 0 1
XCORE1 VA1 0 0 PDL1 KICK1 NBIAS1 PBIAS1 VBE1 talgap_core
XPD1 VA1 0 0 PDL1 NBIAS1 PBIAS1 LADP1 KICK1 VBE1 VREF1 talgap_pd
XSTART1 VS1 0 0 NBIAS1 KICK1 talgap_startup

* SLOW RAMP, 0 TO VDD IN 1 MS
VA2 VA2 0 pwl(0 0 1m {vdd})
VS2 VS2 0 pwl(0 0 1m {vdd})
EPDL2 PDL2 0 VA2 0 1
XCORE2 VA2 0 0 PDL2 KICK2 NBIAS2 PBIAS2 VBE2 talgap_core
XPD2 VA2 0 0 PDL2 NBIAS2 PBIAS2 LADP2 KICK2 VBE2 VREF2 talgap_pd
XSTART2 VS2 0 0 NBIAS2 KICK2 talgap_startup

* POWER-DOWN RELEASED AT 100 US
VA3 VA3 0 {vdd}
VS3 VS3 0 {vdd}
VPDH3 PDH3 0 pwl(0 {vdd} 100u {vdd} 100.001u 0)
VPDL3 PDL3 0 pwl(0 0 100u 0 100.001u {vdd})
XCORE3 VA3 0 PDH3 PDL3 KICK3 NBIAS3 PBIAS3 VBE3 talgap_core
XPD3 VA3 0 PDH3 PDL3 NBIAS3 PBIAS3 LADP3 KICK3 VBE3 VREF3 talgap_pd
XSTART3 VS3 0 PDH3 NBIAS3 KICK3 talgap_startup

* LOADS OF THE OTHER BLOCKS AND THE ROUTING
XGP1 VA1 PBIAS1 VA1 VA1 sg13_hv_pmos w=12u l=10u ng=6 as=4.08p ad=4.08p ps=28.1u pd=28.1u
XGP2 VA2 PBIAS2 VA2 VA2 sg13_hv_pmos w=12u l=10u ng=6 as=4.08p ad=4.08p ps=28.1u pd=28.1u
XGP3 VA3 PBIAS3 VA3 VA3 sg13_hv_pmos w=12u l=10u ng=6 as=4.08p ad=4.08p ps=28.1u pd=28.1u
XWP1 PBIAS1 0 cparasitic c=10f
XWP2 PBIAS2 0 cparasitic c=10f
XWP3 PBIAS3 0 cparasitic c=10f
XWN1 NBIAS1 0 cparasitic c=10f
XWN2 NBIAS2 0 cparasitic c=10f
XWN3 NBIAS3 0 cparasitic c=10f
XWV1 VBE1 0 cparasitic c=10f
XWV2 VBE2 0 cparasitic c=10f
XWV3 VBE3 0 cparasitic c=10f
XWR1 VREF1 0 cparasitic c=20f
XWR2 VREF2 0 cparasitic c=20f
XWR3 VREF3 0 cparasitic c=20f

.option method=gear reltol=1e-4

.control
save v(VBE1) v(VBE2) v(VBE3) v(KICK3) i(VA1) i(VA2) i(VA3) i(VS1) i(VS2) i(VS3)
tran 0.1u 1.2m 0 0.5u

* FINAL STATE
meas tran vbe1_end find v(VBE1) at=1.2m
meas tran vbe2_end find v(VBE2) at=1.2m
meas tran vbe3_end find v(VBE3) at=1.2m
meas tran core1_end find i(VA1) at=1.2m
meas tran core2_end find i(VA2) at=1.2m
meas tran core3_end find i(VA3) at=1.2m
meas tran start1_end find i(VS1) at=1.2m
meas tran start2_end find i(VS2) at=1.2m
meas tran start3_end find i(VS3) at=1.2m

* LAST EXIT FROM A 1 PERCENT BAND OF VBE
let error1 = abs(v(VBE1) / vbe1_end - 1)
let error2 = abs(v(VBE2) / vbe2_end - 1)
let error3 = abs(v(VBE3) / vbe3_end - 1)
meas tran settle1 when error1=0.01 cross=last
meas tran settle2 when error2=0.01 cross=last
meas tran settle3 when error3=0.01 cross=last

* POWER-DOWN
meas tran start_pd avg i(VS3) from=50u to=99u
meas tran kick_pd max v(KICK3) from=1u to=99u
meas tran kick_peak min i(VS3) from=100u to=110u

let core_ua = -1e6 * core1_end
let slow_ramp_ua = -1e6 * core2_end
let release_ua = -1e6 * core3_end
let fast_ramp_us = 1e6 * settle1
let slow_ramp_us = 1e6 * settle2
let release_us = 1e6 * (settle3 - 100u)
let fast_ramp_na = -1e9 * start1_end
let slow_ramp_na = -1e9 * start2_end
let release_na = -1e9 * start3_end
let power_down_na = -1e9 * start_pd
let kick_pd_mv = 1e3 * kick_pd
let kick_ua = -1e6 * kick_peak
print core_ua slow_ramp_ua release_ua
print fast_ramp_us slow_ramp_us release_us
print fast_ramp_na slow_ramp_na release_na power_down_na kick_pd_mv kick_ua
.endc
.end
