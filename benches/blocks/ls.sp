talgap_ls switching and static current

* SUPPLIES
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}

* INPUT THROUGH 1 KOHM
VIN INS 0 pulse(0 {vddd} 1u 1n 1n 2u 10u)
RIN INS IN 1k

* SHIFTER AND ITS LOAD
XLS VDDA VDDD 0 IN OUTH OUTL talgap_ls
XGH 0 OUTH 0 0 sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XGL 0 OUTL 0 0 sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XWH OUTH 0 cparasitic c=20f
XWL OUTL 0 cparasitic c=20f

.csparam vdd={vdd}
.csparam vddd={vddd}

.option method=gear reltol=1e-4

.control
save v(IN) v(OUTH) v(OUTL) v(XLS.DET) i(VDDA) i(VDDD)
tran 1n 5u 0 2n

* DELAYS FROM THE INPUT AT HALF VDDD
meas tran outh_rise trig v(IN) val={vddd/2} rise=1 targ v(OUTH) val={0.9*vdd} rise=1
meas tran outl_fall trig v(IN) val={vddd/2} rise=1 targ v(OUTL) val={0.1*vdd} fall=1
meas tran outh_fall trig v(IN) val={vddd/2} fall=1 targ v(OUTH) val={0.1*vdd} fall=1
meas tran outl_rise trig v(IN) val={vddd/2} fall=1 targ v(OUTL) val={0.9*vdd} rise=1

* LEVELS AT THE END OF EACH STATE
meas tran outh_high find v(OUTH) at=2.9u
meas tran outl_low find v(OUTL) at=2.9u
meas tran outh_low find v(OUTH) at=4.9u
meas tran outl_high find v(OUTL) at=4.9u

* STATIC CURRENT, BOTH SUPPLIES
meas tran idda_high avg i(VDDA) from=2.5u to=2.9u
meas tran iddd_high avg i(VDDD) from=2.5u to=2.9u
meas tran idda_low avg i(VDDA) from=4.5u to=4.9u
meas tran iddd_low avg i(VDDD) from=4.5u to=4.9u

* DETECTOR OFF WHILE VDDD IS UP
meas tran det_high max v(XLS.DET) from=0.5u to=5u

let outh_rise_ns = 1e9 * outh_rise
let outl_fall_ns = 1e9 * outl_fall
let outh_fall_ns = 1e9 * outh_fall
let outl_rise_ns = 1e9 * outl_rise
let outh_high_mv = 1e3 * (vdd - outh_high)
let outl_low_mv = 1e3 * outl_low
let outh_low_mv = 1e3 * outh_low
let outl_high_mv = 1e3 * (vdd - outl_high)
let static_high_na = -1e9 * (idda_high + iddd_high)
let static_low_na = -1e9 * (idda_low + iddd_low)
print outh_rise_ns outl_fall_ns outh_fall_ns outl_rise_ns
print outh_high_mv outl_low_mv outh_low_mv outl_high_mv
let det_mv = 1e3 * det_high
print static_high_na static_low_na det_mv
.endc
.end
