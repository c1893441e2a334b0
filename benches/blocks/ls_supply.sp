talgap_ls supply order

* VDDA FIRST, VDDD 100 US AFTER THE RAMP
VA1 VA1 0 pwl(0 0 1m {vdd})
VD1 VD1 0 pwl(0 0 1.1m 0 1.2m {vddd})
XLS1 VA1 VD1 0 IN1 OH1 OL1 talgap_ls
VA2 VA2 0 pwl(0 0 1m {vdd})
XLS2 VA2 VD1 0 IN2 OH2 OL2 talgap_ls
RIN1 IN1 0 1k
RIN2 IN2 VD1 1k

* FAST VDDA RAMP, VDDD 100 US AFTER IT
VA3 VA3 0 pwl(0 0 10u {vdd})
VD3 VD3 0 pwl(0 0 110u 0 111u {vddd})
XLS3 VA3 VD3 0 IN3 OH3 OL3 talgap_ls
RIN3 IN3 0 1k

* VDDD FIRST
VA4 VA4 0 pwl(0 0 20u 0 1.02m {vdd})
VD4 VD4 0 pwl(0 0 10u {vddd})
XLS4 VA4 VD4 0 IN4 OH4 OL4 talgap_ls
XLS5 VA4 VD4 0 IN5 OH5 OL5 talgap_ls
RIN4 IN4 0 1k
RIN5 IN5 VD4 1k

* LOADS
XWH1 OH1 0 cparasitic c=30f
XWL1 OL1 0 cparasitic c=30f
XWH2 OH2 0 cparasitic c=30f
XWL2 OL2 0 cparasitic c=30f
XWH3 OH3 0 cparasitic c=30f
XWL3 OL3 0 cparasitic c=30f
XWH4 OH4 0 cparasitic c=30f
XWL4 OL4 0 cparasitic c=30f
XWH5 OH5 0 cparasitic c=30f
XWL5 OL5 0 cparasitic c=30f

.csparam vdd={vdd}
.csparam vddd={vddd}

.option method=gear reltol=1e-4

.control
save v(VA1) v(VD1) i(VA1) v(OH1) v(OL1) v(OH2) v(OL2) v(VA3) v(OH3) v(OL3) v(VA4) v(OH4) v(OL4) v(OH5) v(OL5)
tran 100n 1.25m 0 1u

* VDDD ABSENT, VDDA ABOVE 1.5 V
meas tran up1 when v(VA1)=1.5 rise=1
let dip1 = v(VA1) - v(OH1)
meas tran hold1_max max dip1 from=up1 to=1.1m
meas tran rise1_max max v(OL1) from=up1 to=1.1m
meas tran up3 when v(VA3)=1.5 rise=1
let dip3 = v(VA3) - v(OH3)
meas tran hold3_max max dip3 from=up3 to=110u
meas tran rise3_max max v(OL3) from=up3 to=110u

meas tran absent_current avg i(VA1) from=1.05m to=1.09m

* VDDD AT WHICH OUTH FALLS WITH IN LOW
meas tran release_time when v(OH1)={vdd/2} fall=1
meas tran release_vddd find v(VD1) when v(OH1)={vdd/2} fall=1

* FINAL LEVELS
meas tran oh1_end find v(OH1) at=1.25m
meas tran oh2_end find v(OH2) at=1.25m
meas tran oh3_end find v(OH3) at=1.25m
meas tran oh4_end find v(OH4) at=1.25m
meas tran oh5_end find v(OH5) at=1.25m
meas tran ol1_end find v(OL1) at=1.25m
meas tran ol4_end find v(OL4) at=1.25m
let vdda_first_outh_mv = 1e3 * hold1_max
let vdda_first_outl_mv = 1e3 * rise1_max
let fast_ramp_outh_mv = 1e3 * hold3_max
let fast_ramp_outl_mv = 1e3 * rise3_max
let absent_static_na = -1e9 * absent_current
print vdda_first_outh_mv vdda_first_outl_mv fast_ramp_outh_mv fast_ramp_outl_mv release_vddd absent_static_na
let vdda_first_low_mv = 1e3 * oh1_end
let vdda_first_high_mv = 1e3 * (vdd - oh2_end)
let fast_ramp_low_mv = 1e3 * oh3_end
let vddd_first_low_mv = 1e3 * oh4_end
let vddd_first_high_mv = 1e3 * (vdd - oh5_end)
let vddd_first_outl_mv = 1e3 * (vdd - ol4_end)
print vdda_first_low_mv vdda_first_high_mv fast_ramp_low_mv vddd_first_low_mv vddd_first_high_mv vddd_first_outl_mv
.endc
.end
