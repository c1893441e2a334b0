.subckt talgap_pd VDDA VSS PDH PDL NBIAS PBIAS LADP KICK VBE VREF

* NBIAS BRANCH
XPB BD PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ core unit, 0.5 uA
XNS BD PDL NBIAS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cut switch, 2.4 mV drop at 0.5 uA
XNB NBIAS NBIAS VSS VSS sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NBIAS unit, gm/Id 7.5 and Vov 0.25 at 0.5 uA

* CLAMPS TO VDDA
XCP PBIAS PDL VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate load only, 7 pA off at ff
XCL LADP PDL VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XCP

* CLAMPS TO VSS
XCN NBIAS PDH VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate load only, 4 pA off at ff
XCK KICK PDH VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XCN
XCV VBE PDH VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XCN
XCR VREF PDH VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 pF to 10 mV in well under 1 us

* WIRING
XCW1 BD VSS cparasitic c=2f
.ends talgap_pd
