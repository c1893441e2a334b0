.subckt talgap_core VDDA VSS PDH PDL KICK NBIAS PBIAS VBE

* DIODES
* Q1 runs ten times the current of each of the ten Q2 units, a density ratio of 100.
* Self-heating is off because its thermal node stalls the solver at zero current,
* and at a few uA it warms a junction by well under 1 mK.
XQ1 VBE VBE VSS VSS npn13G2 Nx=1 selft=0
XQ2A VB2 VB2 VSS VSS npn13G2 Nx=1 selft=0
XQ2B VB2 VB2 VSS VSS npn13G2 Nx=1 selft=0
XQ2C VB2 VB2 VSS VSS npn13G2 Nx=1 selft=0
XQ2D VB2 VB2 VSS VSS npn13G2 Nx=1 selft=0
XQ2E VB2 VB2 VSS VSS npn13G2 Nx=1 selft=0
XQ2F VB2 VB2 VSS VSS npn13G2 Nx=1 selft=0
XQ2G VB2 VB2 VSS VSS npn13G2 Nx=1 selft=0
XQ2H VB2 VB2 VSS VSS npn13G2 Nx=1 selft=0
XQ2I VB2 VB2 VSS VSS npn13G2 Nx=1 selft=0
XQ2J VB2 VB2 VSS VSS npn13G2 Nx=1 selft=0

* TRANSLINEAR PAIR
XM1 KICK KICK VBE VSS sg13_hv_nmos w=40u l=2.5u ng=4 as=13.6p ad=13.6p ps=48.7u pd=48.7u $ gm/Id 19, L 2.5u, Vov 0.04: wide, so VGS1 stays near threshold
XM3A PBIAS KICK M3S1 VSS sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/Id 11, L 10u, Vov 0.14: upper half of the 20 um stack
XM3B M3S1 KICK VB2 VSS sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ lower half, runs in triode as part of the stack

* MIRROR, 10:1
XP3 P3D PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gm/Id 5.4, L 10u, Vov 0.32: unit of every PMOS mirror, 0.34 uA
XPC3 PBIAS PCAS P3D VDDA sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gm/Id 11, L 2u, Vov 0.11
XP1A P1D PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XP3, ten units for the 10:1 ratio
XP1B P1D PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1C P1D PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1D P1D PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1E P1D PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1F P1D PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1G P1D PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1H P1D PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1I P1D PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1J P1D PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPC1 KICK PCAS P1D VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=27.4u pd=27.4u $ gm/Id 11, L 2u, ten times XPC3

* CASCODE BIAS
XPB PCAS PCAS VDDA VDDA sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gm/Id 2.3, Vov 0.82: puts PCAS about 1.5 V below VDDA
XNB PCAS NBIAS VSS VSS sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NBIAS unit, gm/Id 8.6, Vov 0.21

* WIRING
XCW1 KICK VSS cparasitic c=5f
XCW2 VB2 VSS cparasitic c=5f
XCW3 PBIAS VSS cparasitic c=5f
.ends talgap_core
