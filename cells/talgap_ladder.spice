.subckt talgap_ladder VDDA VSS PDH PDL PBIAS LADP

* CORE COPY, 2 UNITS
XLP1A LN1 PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ core unit, gm/Id 5.4, Vov 0.32
XLP1B LN1 PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NMOS STAGE, 1:3
XLN1 LN1 LN1 VSS VSS sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/Id 8.7, L 10u, Vov 0.20, 0.69 uA
XLN2A LADP LN1 VSS VSS sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XLN1, three units for 1:3
XLN2B LADP LN1 VSS VSS sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLN2C LADP LN1 VSS VSS sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TRIM LEG REFERENCE, 60 TRIM UNITS
XLP2 LADP LADP VDDA VDDA sg13_hv_pmos w=30u l=10u ng=3 as=10.2p ad=10.2p ps=68u pd=68u $ gm/Id 7.9, L 10u, Vov 0.19, 2.1 uA

* WIRING
XCW1 LN1 VSS cparasitic c=3f
.ends talgap_ladder
