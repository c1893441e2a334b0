.subckt talgap_ls VDDA VDDD VSS IN OUTH OUTL

* INPUT BUFFER, VDDD
XNI1 INN IN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum length, drives gates only
XPI1 INN IN VDDD VDDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x wide, 0.3 V overdrive at ss cold
XNI2 INP INN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as first stage
XPI2 INP INN VDDD VDDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as first stage

* PULL-DOWNS
XNH HN INP VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 12:1 over the latch at sf cold with a 1.08 V gate
XNL LN INN VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XNH

* LATCH, CURRENT LIMITED
XPH HN LN VDDA VDDA sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long and narrow to lose against the pull-down
XPL LN HN VDDA VDDA sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPH

* OUTPUT INVERTERS
XNOH OUTH HN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 30 fF load in a few ns
XPOH OUTH HN VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x for the weaker PMOS
* OUTL is taken from OUTH, not from LN. While DET holds HN low against a low input, both latch
* nodes sit low, and outputs taken from each would both be high for several us.
XNOL OUTL OUTH VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XNOH
XPOL OUTL OUTH VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XPOH

* VDDD ABSENT DETECTOR
* DET is held near VDDA only by leakage and by the capacitor, so it must see no other load than XNF's gate.
XPD DET VDDA VDDA VDDA sg13_hv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.7u pd=10.7u $ always off, wide and short to leak
XCD VDDA DET cap_cmim w=4u l=4u $ 24 fF, keeps DET up during a VDDA ramp
XND DET VDDD VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weakest device, leaks far less than XPD
XNF HN DET VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overrides the latch, OUTH high

* WIRING
XCW1 HN VSS cparasitic c=2f
XCW2 LN VSS cparasitic c=2f
XCW3 DET VSS cparasitic c=1f
.ends talgap_ls
