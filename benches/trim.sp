talgap trim codes, 0 to 31

.include cells/talgap.spice
.include cells/talgap_target.spice
.include benches/load.spice

* SUPPLIES
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

* PINS, PD LOW, CODE SWEPT
VCODE CODE 0 16
VPDCTL PDCTL 0 0
XPINS VDDD CODE PDCTL PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bench_pins

* MACRO AND ITS LOAD
XDUT VDDA VDDD 0 PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF talgap
XLOAD VREF 0 bench_load

.option num_threads=1 method=gear reltol=1e-4
.csparam vdd={vdd}
.csparam target={vref_target}

.control
save v(VREF) v(xdut.pbias)
dc VCODE 0 31 1
let volts = v(VREF)
let pbias = v(xdut.pbias)

* ALIVE AT EVERY CODE
let points = length(volts)
let low = vecmin(volts) / target
let high = vecmax(volts) / target
let headroom = vdd - vecmax(pbias)
if points ne 32
  echo "no figures: the code sweep stopped after $&points points"
else
  if (low < 0.9) or (high > 1.1) or (headroom < 0.3)
    echo "no figures: VREF spans $&low to $&high of target and PBIAS sits $&headroom V below VDDA"
  else
    let step = abs(volts[1,31] - volts[0,30])
    let step_max_pct = 100 * vecmax(step) / target
    let span = vector(2)
    let span[0] = vecmax(volts) - target
    let span[1] = target - vecmin(volts)
    let reach_pct = 100 * vecmin(span) / target
    let untrimmed_error_pct = 100 * (volts[16] - target) / target
    print step_max_pct reach_pct untrimmed_error_pct
  end
end
.endc
.end
