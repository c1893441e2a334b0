talgap_pd clamp leakage and on-resistance

* SUPPLY AND POWER-DOWN LINES
VDDA VDDA 0 {vdd}
VPDH PDH 0 0
VPDL PDL 0 {vdd}

* BIAS NETS AT THEIR ACTIVE LEVELS
VPBIAS PBIAS 0 {vdd-1.1}
VLADP LADP 0 {vdd-1.1}
VNBIAS NBIAS 0 0.8
VKICK KICK 0 1.5
VVBE VBE 0 0.75
VVREF VREF 0 1.1

XPD VDDA 0 PDH PDL NBIAS PBIAS LADP KICK VBE VREF talgap_pd

.csparam vdd={vdd}

.control
* OFF LEAKAGE, ACTIVE
op
let leak_pbias_pa = 1e12 * abs(@n.xpd.xcp.nsg13_hv_pmos[ide])
let leak_ladp_pa = 1e12 * abs(@n.xpd.xcl.nsg13_hv_pmos[ide])
let leak_nbias_pa = 1e12 * abs(@n.xpd.xcn.nsg13_hv_nmos[ide])
let leak_kick_pa = 1e12 * abs(@n.xpd.xck.nsg13_hv_nmos[ide])
let leak_vbe_pa = 1e12 * abs(@n.xpd.xcv.nsg13_hv_nmos[ide])
let leak_vref_pa = 1e12 * abs(@n.xpd.xcr.nsg13_hv_nmos[ide])
print leak_pbias_pa leak_ladp_pa leak_nbias_pa leak_kick_pa leak_vbe_pa leak_vref_pa

* ON-RESISTANCE, 50 MV FROM THE RAIL IN POWER-DOWN
alter VPDH dc = vdd
alter VPDL dc = 0
alter VPBIAS dc = vdd - 0.05
alter VLADP dc = vdd - 0.05
alter VNBIAS dc = 0.05
alter VKICK dc = 0.05
alter VVBE dc = 0.05
alter VVREF dc = 0.05
op
let ron_pbias_kohm = 0.05e-3 / abs(@n.xpd.xcp.nsg13_hv_pmos[ide])
let ron_ladp_kohm = 0.05e-3 / abs(@n.xpd.xcl.nsg13_hv_pmos[ide])
let ron_nbias_kohm = 0.05e-3 / abs(@n.xpd.xcn.nsg13_hv_nmos[ide])
let ron_kick_kohm = 0.05e-3 / abs(@n.xpd.xck.nsg13_hv_nmos[ide])
let ron_vbe_kohm = 0.05e-3 / abs(@n.xpd.xcv.nsg13_hv_nmos[ide])
let ron_vref_kohm = 0.05e-3 / abs(@n.xpd.xcr.nsg13_hv_nmos[ide])
print ron_pbias_kohm ron_ladp_kohm ron_nbias_kohm ron_kick_kohm ron_vbe_kohm ron_vref_kohm
.endc
.end
