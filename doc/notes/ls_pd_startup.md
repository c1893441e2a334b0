# Level shifter, power-down block and start-up

These three cells sit around the reference and carry no part of its accuracy. The level shifter brings PD and the trim bits from VDDD to VDDA, the power-down block clamps every bias net and makes NBIAS, and the start-up pulls the core out of its zero-current state. All three use sg13_hv devices only.

## Level shifter

`talgap_ls` is a latch of two long PMOS devices, pulled down by two NMOS devices whose gates swing between 0 and VDDD. A two-stage inverter on VDDD buffers IN, so the pin sees one small gate. An inverter on VDDA buffers the latch node HN into OUTH, and a second one makes OUTL from OUTH, so the two outputs are always complementary, even while DET holds HN against the input.

The pull-downs get only 1.08 V of gate drive at sf and ss. We keep the latch PMOS at W/L 0.3/4 so that a 4/0.45 pull-down wins by 12 to 1 at sf, -20 C, which leaves the slowest edge under 9 ns.

We use no thin-oxide devices. A 0.3/2 um sg13_lv_nmos with 0 V on its gate and 1.2 V on its drain leaks 6.4 nA at ff and 100 C (operating point with the kit models), so an input inverter and one pull-down of that kind would take the shifter past a few nA on their own. With sg13_hv devices on VDDD the whole path from IN to OUTH still takes 2.5 ns at ss with 1.08 V.

| device | W/L (um) | reason |
|---|---|---|
| XNI1, XNI2 | 1/0.45 | input buffer on VDDD, drives gates only |
| XPI1, XPI2 | 2/0.4 | about 0.3 V of overdrive at ss cold |
| XNH, XNL | 4/0.45 | pull-downs, 12:1 over the latch at sf cold |
| XPH, XPL | 0.3/4 | current-limited latch |
| XNOH, XNOL, XPOH, XPOL | 1/0.45, 2/0.4 | output inverters for about 30 fF |
| XPD | 5/0.4 | DET pull-up by leakage, gate at VDDA |
| XCD | cap_cmim 4x4 | 24 fF from DET to VDDA |
| XND | 0.3/10 | DET pull-down, gate at VDDD |
| XNF | 1/0.45 | DET forces the latch to OUTH high |

### Default without VDDD

With VDDD at 0 V the pull-downs are off and the latch alone would settle by mismatch. DET holds it instead. DET follows a VDDA ramp through XCD and is then kept high by the leakage of the wide, always-off XPD against that of the narrow, long XND. XNF pulls the latch node under OUTH to ground. In the DC equilibrium with VDDD at 0 V, DET sits at 1.7 V at ss and within 25 mV of VDDA at the other corners, and OUTH is high even when the latch is preset the other way (operating point with a nodeset). Once VDDD rises above a threshold, XND pulls DET to ground and the input takes over. DET stays below 30 mV while VDDD is valid (peaks during input edges), so it never fights the input.

With IN low and VDDD rising slowly, OUTH stays high until VDDD reaches 0.55 V (ff) to 0.76 V (ss). With IN high it stays high throughout.

Note that DET recovers only by leakage. If VDDD is lost while VDDA stays up and the shifter holds OUTH low, OUTH rises after 70 us at ff and 0.57 ms at fs, but at 27 C and below it stays low for more than 10 ms (scratch run with VDDD switched off at 2 ms). It gets there in the end, as the equilibrium above shows, but at leakage speed. Power-up in either order is covered. A VDDD loss during operation at room temperature or colder is not caught in useful time.

## Power-down block

`talgap_pd` holds every bias net at its rail while PDH is high, and makes NBIAS while the macro runs.

The NBIAS branch copies the core's PMOS unit (2/10 um from VDDA, gate PBIAS), so it carries the unit current of 0.5 uA into an NMOS diode of the same 2/10 um size. Other blocks mirror NBIAS with that unit. The copy has no cascode because the port list has no PCAS. Its long channel keeps the error from the different drain voltage small. An NMOS pass switch with its gate at PDL cuts the branch in power-down, with a 2.4 mV drop when on.

Note that the core's cascode bias takes its current from NBIAS, so the core's own loop closes through this branch during start-up.

| device | W/L (um) | reason |
|---|---|---|
| XPB | 2/10 | copy of the core's unit PMOS |
| XNS | 1/1 | cut switch, gate at PDL |
| XNB | 2/10 | NBIAS unit diode, gm/ID 7.5 and Vov 0.25 V at tt |
| XCP, XCL | 1/1 PMOS | PBIAS and LADP to VDDA, gate at PDL |
| XCN, XCK, XCV | 1/1 NMOS | NBIAS, KICK and VBE to VSS, gate at PDH |
| XCR | 2/1 NMOS | VREF to VSS, gate at PDH |

## Start-up

`talgap_startup` senses the core through NBIAS. While NBIAS is low, a weak pull-up raises SENSE and the NMOS follower XNF sources current into KICK. The core's M1 and M3 then conduct, PBIAS falls, and the NBIAS branch in `talgap_pd` brings NBIAS up. XNS, an NBIAS unit, then pulls SENSE to ground and the follower turns off, with KICK at its running voltage and SENSE between 10 and 52 mV.

The pull-up is a series stack of eight minimum-W/L PMOS devices (0.3/10 um). The top device has its gate at PDH, so the stack is off in power-down, and XNP holds SENSE low at the same time. The lower seven take their gate from KICK. While the core is off KICK is at ground and the stack has its full drive. Once the core runs, KICK sits a VBE plus a VGS above ground (1.3 to 1.65 V), which cuts the stack current left after start to 31 to 150 nA. A stack of eight with all gates at PDH would draw up to 0.55 uA at sf.

| device | W/L (um) | reason |
|---|---|---|
| XPU1 | 0.3/10 | stack top, gate at PDH |
| XPU2 to XPU8 | 0.3/10 | stack, gate at KICK |
| XNS | 2/10 | NBIAS unit, sinks 0.5 uA against about 0.1 uA |
| XNP | 1/1 | SENSE to VSS in power-down |
| XNF | 1/1 | follower, 35 to 53 uA peak into KICK |

Without the start-up the core stays at zero current at tt for the slow ramp, the fast ramp and the PD release. At ff it started by itself on the fast ramp only.

## Results

Every figure below comes from the block benches in `benches/blocks/`, run through `talgap.kit` at the five corners by `tests/test_blocks_ls_pd.py`. The test places the corner header and the cells after each deck's title line. The shifter is loaded with 30 fF per output, the VREF clamp with 10 pF of cap_cmim and a next-stage pair.

Level shifter, `ls.sp`. IN is driven through 1 kOhm with 1 ns edges. Delays run from IN at half VDDD to 90% or 10% of VDDA.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| OUTH rise (ns) | 1.6 | 2.5 | 1.2 | 1.9 | 1.5 |
| OUTL fall (ns) | 6.8 | 7.8 | 6.7 | 6.0 | 8.8 |
| OUTH fall (ns) | 6.3 | 7.3 | 6.3 | 5.5 | 8.1 |
| OUTL rise (ns) | 1.4 | 2.2 | 1.1 | 1.6 | 1.4 |
| static, IN high (nA) | 0.003 | 0.000 | 0.77 | 0.004 | 0.17 |
| static, IN low (nA) | 0.003 | 0.000 | 0.83 | 0.004 | 0.19 |
| DET peak, VDDD valid (mV) | 22 | 21 | 23 | 28 | 17 |

Both outputs end within 1 uV of their rails at every corner.

Level shifter supply order, `ls_supply.sp`. VDDA ramps in 1 ms (or 10 us) with VDDD at 0 V until 100 us after the ramp, and in the other case VDDD comes first. OUTH is compared with VDDA from the time VDDA passes 1.5 V until VDDD starts to rise, and VDDD then ramps to its corner value in 100 us.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| OUTH below VDDA, VDDD absent, 1 ms ramp (mV) | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| OUTH below VDDA, VDDD absent, 10 us ramp (mV) | 0.05 | 0.05 | 0.04 | 0.04 | 0.05 |
| VDDD where OUTH falls, IN low (V) | 0.67 | 0.76 | 0.55 | 0.74 | 0.57 |
| static current, VDDD absent (nA) | 0.004 | 0.001 | 0.40 | 0.002 | 0.11 |

In the VDDD-first case OUTH follows IN once VDDA is up, and every output ends within 1 uV of its rail.

Power-down block, `pd.sp` and `pd_clamps.sp`. PDH and PDL come from ideal bench sources, and PBIAS from a stand-in PMOS unit carrying 0.5 uA. Leakage is taken from the operating point with each net at its active level (PBIAS and LADP at VDDA - 1.1 V, NBIAS 0.8 V, KICK 1.5 V, VBE 0.75 V, VREF 1.1 V). On-resistance is 50 mV from the rail over the clamp's current in power-down.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| NBIAS (V) | 0.814 | 0.891 | 0.716 | 0.866 | 0.743 |
| branch current (uA) | 0.501 | 0.501 | 0.501 | 0.501 | 0.501 |
| branch in power-down (nA) | 0.000 | 0.000 | 0.003 | 0.000 | 0.001 |
| VREF from 1.1 V to 10 mV (us) | 0.080 | 0.083 | 0.082 | 0.066 | 0.110 |
| NBIAS back to 95% after release (us) | 0.30 | 0.30 | 0.31 | 0.30 | 0.31 |
| worst clamp leakage (pA) | 0.015 | 0.000 | 6.9 | 0.000 | 4.3 |
| PBIAS, LADP clamp on-resistance (kOhm) | 11.0 | 12.1 | 11.1 | 8.6 | 15.1 |
| NBIAS, KICK, VBE clamp on-resistance (kOhm) | 3.4 | 3.1 | 3.9 | 2.8 | 4.6 |
| VREF clamp on-resistance (kOhm) | 1.6 | 1.5 | 1.9 | 1.4 | 2.2 |

At ff and 100 C the leakage is 6.9 pA for the PMOS clamps (PBIAS, LADP) and for the VREF clamp, and 3.9 to 4.3 pA for the other NMOS clamps. VREF, NBIAS and PBIAS stay within 1 uV of their rails in power-down.

Start-up, `startup.sp`. The real `talgap_core` and `talgap_pd` run with the start-up in three copies: VDDA from 0 V in 10 us, VDDA from 0 V in 1 ms, and PD released at 100 us with VDDA up. PBIAS carries a 12/10 um PMOS gate as the load of the other blocks. Core current is the VDDA current of the core and the power-down block 1.2 ms after the start. Start times are the last exit of VBE from a 1% band around its final value.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| core current, all three cases (uA) | 4.46 | 3.03 | 6.62 | 3.16 | 6.38 |
| start, 10 us ramp, from 0 V (us) | 9.7 | 11.8 | 9.7 | 10.8 | 11.7 |
| start, 1 ms ramp, from 0 V (us) | 610 | 792 | 444 | 646 | 556 |
| start after PD release (us) | 2.9 | 2.5 | 3.0 | 3.2 | 1.5 |
| start-up current after start (nA) | 86 | 31 | 150 | 141 | 54 |
| start-up current in power-down (nA) | 0.000 | 0.000 | 0.011 | 0.000 | 0.006 |
| peak kick current (uA) | 39 | 35 | 53 | 44 | 35 |

The three cases end at the same core current to four digits at every corner. KICK stays within 2 uV of ground during power-down.

### Crossings

The `ls.sp`, `ls_supply.sp`, `pd.sp` and `startup.sp` benches were also run once outside the test at six crossings: ff at 100 C and 3.0 V, ss at -20 C and 3.6 V, ss MOS with bcs passives and HBT, ff MOS with wcs passives and HBT, tt at -20 C and 3.0 V, and tt at 100 C and 3.6 V. Every check that the test makes on those benches held there. The start-up current after start ranged from 33 to 147 nA, and the shifter's release VDDD from 0.54 to 0.77 V.

## Not run

- Mismatch samples. Nothing here depends on matching except the NBIAS copy, whose spread follows the core's unit.
- The top level with these cells, and the extracted netlist (the cells are not drawn).
- A VDDD loss while VDDA stays up, beyond the scratch run quoted above.
