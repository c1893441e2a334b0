talgap supply current, active then power-down

.include cells/talgap.spice
.include cells/talgap_target.spice
.include benches/load.spice

* SUPPLIES, VDDD FIRST
VA VDDA 0 PWL(0 0 10u 0 20u {vdd})
VD VDDD 0 PWL(0 0 5u {vddd})

* PINS, PD RELEASED AT 30 US AND ASSERTED AGAIN AT 150 US
VCODE CODE 0 16
* The points at 130, 380 and 400 us only place time steps on the edges of the windows.
VPDCTL PDCTL 0 PWL(0 1 30u 1 30.001u 0 130u 0 150u 0 150.001u 1 380u 1 400u 1)
XPINS VDDD CODE PDCTL PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bench_pins

* MACRO AND ITS LOAD
XDUT VDDA VDDD 0 PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF talgap
XLOAD VREF 0 bench_load

.option num_threads=1 method=gear reltol=1e-4
.csparam vdd={vdd}
.csparam target={vref_target}

.control
save v(VREF) v(xdut.pbias) i(VA) i(VD) v(PD) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0)
+ v(xpins.pds) v(xpins.t4s) v(xpins.t3s) v(xpins.t2s) v(xpins.t1s) v(xpins.t0s)
tran 0.1u 400u 0 1u

* WINDOW AVERAGE, AND THE LAST SAMPLE AT OR BEFORE A TIME
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
define average(x, t1, t2) mean((x[1,n-1] + x[0,n-2]) * dt * (time[0,n-2] >= t1) * (time[1,n-1] <= t2)) / mean(2 * dt * (time[0,n-2] >= t1) * (time[1,n-1] <= t2))
define sample(x, t0) x[vecmax(vector(n) * (time <= t0))]

* PIN CURRENT INTO THE MACRO, THROUGH THE 1 KOHM SOURCES
let pins = (v(xpins.pds) - v(PD) + v(xpins.t4s) - v(TRIM4) + v(xpins.t3s) - v(TRIM3)
+ + v(xpins.t2s) - v(TRIM2) + v(xpins.t1s) - v(TRIM1) + v(xpins.t0s) - v(TRIM0)) / 1k

* ACTIVE FROM 130 TO 150 US, POWER-DOWN FROM 380 TO 400 US
let vref_active = sample(v(VREF), 130u)
let pbias_active = sample(v(xdut.pbias), 130u)
let vdda_active = average(i(VA), 130u, 150u)
let vddd_active = average(i(VD), 130u, 150u)
let pin_active = average(pins, 130u, 150u)
let vdda_down = average(i(VA), 380u, 400u)
let vddd_down = average(i(VD), 380u, 400u)
let pin_down = average(pins, 380u, 400u)

let ratio = vref_active / target
let headroom = vdd - pbias_active
if (ratio < 0.9) or (ratio > 1.1) or (headroom < 0.3)
  echo "no figures: VREF is $&ratio of target and PBIAS sits $&headroom V below VDDA when active"
else
  let iq_active_vdda_ua = -1e6 * vdda_active
  let iq_active_vddd_ua = -1e6 * vddd_active
  let iq_active_pin_ua = 1e6 * pin_active
  let iq_active_ua = iq_active_vdda_ua + iq_active_vddd_ua + iq_active_pin_ua
  let iq_pd_vdda_na = -1e9 * vdda_down
  let iq_pd_vddd_na = -1e9 * vddd_down
  let iq_pd_pin_na = 1e9 * pin_down
  let iq_pd_na = iq_pd_vdda_na + iq_pd_vddd_na + iq_pd_pin_na
  print iq_active_ua iq_active_vdda_ua iq_active_vddd_ua iq_active_pin_ua
  print iq_pd_na iq_pd_vdda_na iq_pd_vddd_na iq_pd_pin_na
end
.endc
.end
