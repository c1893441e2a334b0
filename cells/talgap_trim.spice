.subckt talgap_trim VDDA VSS LADP T4H T3H T2H T1H T0H T4L T3L T2L T1L T0L ITRIM

* BASE LEG, 64 TRIM UNITS: code 0 gives -20% and code 31 +18.75% of the code-16 current
XB0 ITRIM LADP VDDA VDDA sg13_hv_pmos w=9.6u l=10u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u $ gm/Id 7.9, L 10u, Vov 0.19, sixteen trim units
XB1 ITRIM LADP VDDA VDDA sg13_hv_pmos w=9.6u l=10u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u
XB2 ITRIM LADP VDDA VDDA sg13_hv_pmos w=9.6u l=10u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u
XB3 ITRIM LADP VDDA VDDA sg13_hv_pmos w=9.6u l=10u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u

* BINARY LEGS, UNIT W 0.6u L 10u
XU0 S0 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ trim unit, gm/Id 7.7, L 10u, Vov 0.19, 50 nA
XU1A S1 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU1B S1 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU2A S2 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU2B S2 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU2C S2 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU2D S2 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU3A S3 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU3B S3 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU3C S3 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU3D S3 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU3E S3 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU3F S3 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU3G S3 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU3H S3 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4A S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4B S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4C S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4D S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4E S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4F S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4G S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4H S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4I S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4J S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4K S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4L S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4M S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4N S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4O S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4P S4 LADP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* STEERING, ON TO ITRIM WHEN THE BIT IS SET, ELSE TO VSS
XSON0 ITRIM T0L S0 VDDA sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, 2.5 V of gate drive
XSOFF0 VSS T0H S0 VDDA sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSON1 ITRIM T1L S1 VDDA sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSOFF1 VSS T1H S1 VDDA sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSON2 ITRIM T2L S2 VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSOFF2 VSS T2H S2 VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSON3 ITRIM T3L S3 VDDA sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSOFF3 VSS T3H S3 VDDA sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSON4 ITRIM T4L S4 VDDA sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSOFF4 VSS T4H S4 VDDA sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRING
XCW1 LADP VSS cparasitic c=20f $ gate line across the 35 devices of the array
XCW2 ITRIM VSS cparasitic c=10f
XCW3 S4 VSS cparasitic c=5f
.ends talgap_trim
