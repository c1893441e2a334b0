.subckt talgap_startup VDDA VSS PDH NBIAS KICK

* SENSE PULL-UP
* Eight minimum-W/L devices in series keep the pull-up near 0.1 uA. The seven lower ones
* take their gate from KICK, so their drive drops by a VBE plus a VGS once the core runs.
XPU1 STACK1 PDH VDDA VDDA sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off in power-down
XPU2 STACK2 KICK STACK1 VDDA sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ W/L 0.03, series current limit
XPU3 STACK3 KICK STACK2 VDDA sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPU2
XPU4 STACK4 KICK STACK3 VDDA sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPU2
XPU5 STACK5 KICK STACK4 VDDA sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPU2
XPU6 STACK6 KICK STACK5 VDDA sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPU2
XPU7 STACK7 KICK STACK6 VDDA sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPU2
XPU8 SENSE KICK STACK7 VDDA sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPU2

* SENSE PULL-DOWNS
XNS SENSE NBIAS VSS VSS sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NBIAS unit, 0.5 uA against the pull-up
XNP SENSE PDH VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds SENSE low in power-down

* KICK FOLLOWER
XNF VDDA SENSE KICK VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tens of uA into KICK, off when SENSE is low

* WIRING
XCW1 SENSE VSS cparasitic c=2f
.ends talgap_startup
