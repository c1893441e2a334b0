.subckt bench_load VREF VSS
XC1 VREF VSS cap_cmim w=57.7u l=57.7u $ 5 pF, below the kit's 8 pF largest cap_cmim
XC2 VREF VSS cap_cmim w=57.7u l=57.7u $ second half of 10 pF
XG1 VSS VREF VSS VSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ next-stage input pair
XG2 VSS VREF VSS VSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends bench_load

.subckt bench_pins VDDD CODE PDCTL PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
* Each pin sits at VDDD times its logic level, so it follows VDDD during a ramp.
* CODE holds the trim code as a voltage and PDCTL the PD level from 0 to 1.
BPD PDS 0 V = v(VDDD) * v(PDCTL)
BT4 T4S 0 V = v(VDDD) * (floor((v(CODE) + 0.5) / 16) - 2 * floor((v(CODE) + 0.5) / 32))
BT3 T3S 0 V = v(VDDD) * (floor((v(CODE) + 0.5) / 8) - 2 * floor((v(CODE) + 0.5) / 16))
BT2 T2S 0 V = v(VDDD) * (floor((v(CODE) + 0.5) / 4) - 2 * floor((v(CODE) + 0.5) / 8))
BT1 T1S 0 V = v(VDDD) * (floor((v(CODE) + 0.5) / 2) - 2 * floor((v(CODE) + 0.5) / 4))
BT0 T0S 0 V = v(VDDD) * (floor(v(CODE) + 0.5) - 2 * floor((v(CODE) + 0.5) / 2))
RPD PDS PD 1k
RT4 T4S TRIM4 1k
RT3 T3S TRIM3 1k
RT2 T2S TRIM2 1k
RT1 T1S TRIM1 1k
RT0 T0S TRIM0 1k
.ends bench_pins
