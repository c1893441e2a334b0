talgap output noise, 10 Hz to 100 kHz

.include cells/talgap.spice
.include cells/talgap_target.spice
.include benches/load.spice

* SUPPLIES
VA VDDA 0 DC {vdd} AC 1
VD VDDD 0 {vddd}

* PINS, PD LOW, CENTRE CODE
VCODE CODE 0 16
VPDCTL PDCTL 0 0
XPINS VDDD CODE PDCTL PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bench_pins

* MACRO AND ITS LOAD
XDUT VDDA VDDD 0 PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF talgap
XLOAD VREF 0 bench_load

* The default sparse solver stays, because KLU breaks .noise.
.option num_threads=1 method=gear reltol=1e-4
.csparam vdd={vdd}
.csparam target={vref_target}

.control
* OPERATING POINT
op
let ratio = v(VREF) / target
let headroom = vdd - v(xdut.pbias)

* NOISE, INTEGRATED OVER THE SWEEP
noise v(VREF) VA dec 20 10 100k
setplot noise2
let vn_rms_uv = 1e6 * onoise_total
let ratio = op1.ratio
let headroom = op1.headroom

if (ratio < 0.9) or (ratio > 1.1) or (headroom < 0.3)
  echo "no figures: VREF is $&ratio of target and PBIAS sits $&headroom V below VDDA"
else
  if vn_rms_uv > 0
    print vn_rms_uv
  else
    echo "no figures: the integrated noise is $&vn_rms_uv uV"
  end
end
.endc
.end
