.subckt talgap_follower VDDA VSS PDH PDL PBIAS NBIAS ITRIM VBE VREF

* LEVEL PAIR
* M5 and M4 share the well of their common source, so their thresholds cancel.
* M4 runs at the fixed sink current and M5 takes the rest of ITRIM.
XM5 VSS VBE ITRIM ITRIM sg13_hv_pmos w=9.35u l=5u ng=1 as=3.18p ad=3.18p ps=19.4u pd=19.4u $ gm/Id 5.5, L 5u, Vov 0.31: sets the PTAT gain, width tuned for zero TC at code 16
XM4 D VREF ITRIM ITRIM sg13_hv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ gm/Id 13.5, L 5u, Vov 0.05

* M4 SINK
XNS D NBIAS VSS VSS sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NBIAS unit, gm/Id 8.6, Vov 0.21

* OUTPUT FOLLOWER AND ITS PULL-UP
XMSH VSS D VREF VREF sg13_hv_pmos w=180u l=1u ng=18 as=61.2p ad=61.2p ps=242u pd=242u $ gm/Id 22, L 1u: weak inversion at 4.1 uA keeps D 63 mV above the sink's VDSAT at ss (make headroom)
XPOA VREF PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ core unit, twelve of them source 4.1 uA into VREF: slews 10 pF at 0.35 V/us
XPOB VREF PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOC VREF PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOD VREF PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOE VREF PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOF VREF PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOG VREF PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOH VREF PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOI VREF PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOJ VREF PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOK VREF PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOL VREF PBIAS VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* COMPENSATION
XCC D VSS cap_cmim w=30u l=30u $ 1.35 pF, dominant pole at D: 70 deg at 379 kHz (tt, code 0), small so that D returns fast after start-up

* WIRING
XCW1 D VSS cparasitic c=3f
.ends talgap_follower
