talgap settling after a 1 ms supply ramp and after power-down release

.include cells/talgap.spice
.include cells/talgap_target.spice
.include benches/load.spice

* SUPPLIES
* VDDD first, then VDDA from 0 at 20 us to the corner's supply at 1.02 ms. The DC values
* serve the line sweep after the transient.
VA VDDA 0 DC {vdd} PWL(0 0 20u 0 1.02m {vdd})
VD VDDD 0 DC {vddd} PWL(0 0 10u {vddd})

* PINS, PD HIGH FROM 1.25 MS, RELEASED AT 1.35 MS
VCODE CODE 0 16
VPDCTL PDCTL 0 DC 0 PWL(0 0 1.22m 0 1.25m 0 1.25001m 1 1.35m 1 1.35001m 0 1.55m 0)
XPINS VDDD CODE PDCTL PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bench_pins

* MACRO AND ITS LOAD
XDUT VDDA VDDD 0 PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF talgap
XLOAD VREF 0 bench_load

.option num_threads=1 method=gear reltol=1e-4
.csparam vdd={vdd}
.csparam target={vref_target}

.control
save v(VREF) v(xdut.pbias)
* DC LINE SENSITIVITY, 3.0 TO 3.6 V
* The sweep runs first, because a DC sweep that starts from the end of a transient was seen
* to land its first point 1.6 mV away from the fresh solution.
dc VA 3.0 3.6 0.1
let line = v(VREF)
let line_points = length(line)
let line_low = vecmin(line) / target
let line_headroom = 3.0 - vecmax(v(xdut.pbias))
let line_mv_per_v = 1e3 * vecmax(abs(line[1,line_points-1] - line[0,line_points-2])) / 0.1

* TRANSIENT
* The transient's operating point takes the DC values, so VDDA goes back to 0 V first.
alter VA dc = 0
tran 0.1u 1.55m 0 0.5u

let n = length(time)
define sample(x, t0) x[vecmax(vector(n) * (time <= t0))]

* LAST STEP OUTSIDE 0.5% OF FINAL IN A WINDOW, AND THE FIRST STEP AFTER IT
* Each figure is the first step back inside the band, so it errs late by at most one step.
define outside(final, t1, t2) vecmax(time * (abs(v(VREF) - final) > 0.005 * final) * (time >= t1) * (time <= t2))
define after(last, t1) vecmin(time + 1 * (time <= last)) * (last > 0) + t1 * (last = 0)

* RAMP, FROM THE PWL'S 3.0 V INSTANT TO 200 US AFTER ITS END
let crossing = 20u + 1m * 3.0 / vdd
let ramp_final = sample(v(VREF), 1.22m)
let ramp_pbias = sample(v(xdut.pbias), 1.22m)
let ramp_last = outside(ramp_final, crossing, 1.22m)
let ramp_us = 1e6 * (after(ramp_last, crossing) - crossing)

* PD RELEASE, 200 US WINDOW
let release_final = sample(v(VREF), 1.55m)
let release_pbias = sample(v(xdut.pbias), 1.55m)
let release_last = outside(release_final, 1.35m, 1.55m)
let pd_release_us = 1e6 * (after(release_last, 1.35m) - 1.35m)

* ALIVE AT BOTH ENDS OF THE TRANSIENT
let line_points = dc1.line_points
let line_low = dc1.line_low
let line_headroom = dc1.line_headroom
let line_mv_per_v = dc1.line_mv_per_v
let low = ramp_final / target
let high = release_final / target
if ramp_final > release_final
  let low = release_final / target
  let high = ramp_final / target
end
let headroom = vdd - ramp_pbias
if release_pbias > ramp_pbias
  let headroom = vdd - release_pbias
end
if (low < 0.9) or (high > 1.1) or (headroom < 0.3)
  echo "no figures: VREF ends at $&low and $&high of target and PBIAS sits $&headroom V below VDDA"
else
  print ramp_us pd_release_us
  if (line_points = 7) and (line_low > 0.9) and (line_headroom > 0.3)
    print line_mv_per_v
  else
    echo "no line sensitivity: the sweep ran $&line_points points, the lowest at $&line_low of target"
  end
end
.endc
.end
