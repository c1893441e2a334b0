talgap_pd bias branch and VREF clamp

* SUPPLIES, THE MIRROR STAND-IN ON ITS OWN
VDDA VDDA 0 {vdd}
VMIR VMIR 0 {vdd}

* POWER-DOWN FROM 20 US TO 60 US
VPDH PDH 0 pwl(0 0 20u 0 20.001u {vdd} 60u {vdd} 60.001u 0)
VPDL PDL 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 60u 0 60.001u {vdd})

* CORE MIRROR STAND-IN, 0.5 UA WHILE ACTIVE
XMIR PBIAS PBIAS VMIR VMIR sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
IMIR PBIAS 0 pwl(0 0.5u 20u 0.5u 20.001u 0 60u 0 60.001u 0.5u)

* VREF PRECHARGED TO 1.1 V UNTIL POWER-DOWN
VPRE PRE 0 1.1
SPRE PRE VREF PDL 0 precharge
.model precharge sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
XCREF VREF 0 cap_cmim w=81.6u l=81.6u
XGREF 0 VREF 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u

XPD VDDA 0 PDH PDL NBIAS PBIAS LADP KICK VBE VREF talgap_pd
XWN NBIAS 0 cparasitic c=10f
XWP PBIAS 0 cparasitic c=10f
XWL LADP 0 cparasitic c=10f
XWK KICK 0 cparasitic c=5f
XWV VBE 0 cparasitic c=10f

.csparam vdd={vdd}

.option method=gear reltol=1e-4

.control
save v(PDH) v(VREF) v(NBIAS) v(PBIAS) v(LADP) i(VDDA)
tran 10n 100u 0 50n

* ACTIVE
meas tran nbias_active find v(NBIAS) at=19u
meas tran branch_active avg i(VDDA) from=15u to=19u

* POWER-DOWN
meas tran vref_clear trig v(PDH) val={vdd/2} rise=1 targ v(VREF) val=0.01 fall=1
meas tran vref_pd find v(VREF) at=59u
meas tran nbias_pd find v(NBIAS) at=59u
meas tran pbias_pd find v(PBIAS) at=59u
meas tran branch_pd avg i(VDDA) from=50u to=59u

* RELEASE
meas tran nbias_return trig v(PDH) val={vdd/2} fall=1 targ v(NBIAS) val={0.95*nbias_active} rise=1
meas tran nbias_final find v(NBIAS) at=100u

let nbias_v = nbias_active
let branch_ua = -1e6 * branch_active
let vref_clear_us = 1e6 * vref_clear
let vref_pd_mv = 1e3 * vref_pd
let nbias_pd_mv = 1e3 * nbias_pd
let pbias_pd_mv = 1e3 * abs(vdd - pbias_pd)
let branch_pd_na = -1e9 * branch_pd
let nbias_return_us = 1e6 * nbias_return
let nbias_shift_mv = 1e3 * (nbias_final - nbias_active)
print nbias_v branch_ua vref_clear_us vref_pd_mv nbias_pd_mv pbias_pd_mv branch_pd_na nbias_return_us nbias_shift_mv
.endc
.end
