# talgap

talgap is a resistor-less bandgap reference hard macro for IHP SG13G2, the shared reference of the ADCs and DACs of a mixed-signal SoC. It runs from the 3.3 V analog supply on sg13_hv MOS and npn13G2 HBTs. A translinear loop of npn13G2 diodes and a VDSAT pair makes the PTAT term, a square-law ladder of ratioed mirrors scales it, and a super source follower adds it to VBE at the output. A centred 5-bit trim leg sets the gain after one reading at 27 C. PD and the trim code come from the 1.2 V core domain through level shifters inside the macro.

```
             +----------------------------- VDDA 3.0 .. 3.6 V ------------------------------+
             |                                                                              |
 talgap_startup --KICK--> talgap_core --PBIAS--> talgap_ladder --LADP--> talgap_trim --ITRIM--> talgap_follower --> VREF
                          Q1, Q2 x10, M1/M3      ratioed mirrors         base + 5 binary legs   M5, M4, follower     10 pF + next stage
                               |                                                                 ^
                               +------------------------------ VBE ------------------------------+
 PD, TRIM4..TRIM0 (VDDD) --> talgap_ls x6 --> PDH/PDL, T4H..T0H/T4L..T0L --> talgap_pd (clamps, NBIAS) and every block
```

VREF = VBE + VGS5 - VGS4 = VBE + G dVBE. The output is trimmed to the zero-TC point of the centre code at tt, VREF_TARGET = 0.967 V (`cells/talgap_target.spice`).

## Results

Every figure is from `signoff run signoff/talgap.toml` on the schematic netlists (no layout is drawn yet), worst over the corners tt, ss (3.0 V, -20 C), ff (3.6 V, 100 C), sf (3.6 V, -20 C, VDDD 1.08 V) and fs (3.0 V, 100 C), with 40 mismatch samples where the row says so.

| row | limit | worst | where | status |
|---|---|---|---|---|
| Trimmed output after power-up, tt | 1.5 % | 0.057 % | tt | met, schematic |
| Trimmed output after power-up, every corner | 1.5 % | 0.34 % | ss | met, schematic |
| Output in power-down | 10 mV | 0.0003 mV | ff | met, schematic |
| Accuracy, -20 to 100 C, 3.0 to 3.6 V, after trim | 1.5 % | 0.53 % | fs, sample 31 | met, schematic |
| Box TC, -20 to 100 C | 80 ppm/C | 45.7 ppm/C | ss, sample 16 | met, schematic |
| Box TC, stretch | 40 ppm/C | 45.7 ppm/C | ss, sample 16 | missed (stretch), schematic |
| Largest trim step | 0.4 % | 0.375 % | fs, sample 28 | met, schematic |
| Trim reach beyond the target | 0 % | +0.31 % | sf, sample 11 | met, schematic |
| Before-trim spread, 3 sigma (stretch) | 6 % | -4.4 % | sf | met, schematic |
| PSRR, DC to 10 kHz | -40 dB | -44.9 dB | ff | met, schematic |
| Active current | 24 uA | 15.7 uA | tt | met, schematic |
| Power-down current, 100 C | 100 nA | 6.6 nA | ff | met, schematic |
| Settling after power-down release | 20 us | 18.7 us | ss | met, schematic |
| Settling after a 1 ms supply ramp | 20 us | 0 us | every corner | met, schematic |
| Start-up, worst final error over the power-up cases | 0.5 % | 0.34 % | ss | met, schematic |
| Phase margin, core loop | 45 deg | none | every corner | not measured, pending |
| Phase margin, follower loop | 45 deg | 69.3 deg | sf | met, schematic |
| Output noise, 10 Hz to 100 kHz, from .noise | 100 uV | 108.6 uV | fs | missed (stretch), schematic |
| Model against transistors | 3 mV | none | | not built, pending |
| Controller bench, reset test and flow | | none | | not built, pending |

The core loop is positive feedback with a return ratio of at most 0.59, so it never crosses unity and has no phase margin to print. Every open item and its reason stands in `signoff/pending`, which CI prints.

## Commands

```
make          # the whole reference at tt: production trim, then VREF from -20 to 100 C
make test     # pytest, then signoff run on every configuration in signoff/ (what CI runs)
```

`make headroom`, `make target`, `make tables` and `make plots` rebuild the drain-margin report, the zero-TC target, the gm/ID tables and the datasheet curves.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with NumPy and pytest (matplotlib for `make plots`), and `signoff`, the project's sign-off. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. While items stay on the pending list the verdict is SIGNOFF OPEN. The locked limits are `signoff/talgap.limits.toml`, which `signoff/talgap.toml` includes.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, the top level and the target |
| `benches/` | ngspice decks and Python command benches of the whole macro, block benches in `benches/blocks/` |
| `talgap/` | production trim, measurements, gm/ID lookup, target and reference runs, plots |
| `sizing/` | gm/ID sweeps and the tables that they generate |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest tests, test inputs and planted faults in `tests/cases/` |
| `doc/` | datasheet, design review, failures, controller rules, block notes, plots |
