talgap datasheet
================

talgap is a bandgap reference without resistors for IHP SG13G2. It gives 0.967 V after one trim at 27 C,
from a 3.0 to 3.6 V analog supply, into 10 pF and the input of the next stage. The PTAT term comes from a
translinear loop of npn13G2 diodes at a current-density ratio of 100 across the VDSAT of a MOS pair. A
square-law ladder scales it, and a super source follower adds it to VBE. A 5-bit trim leg, centred on
code 16, sets the gain. PD and the trim code are 1.2 V signals.

Every figure here is a simulation of the schematic with junction areas and estimated wire loads, from
``signoff run signoff/talgap.toml`` unless another run is named. No layout is drawn yet, so no figure is
extracted.

Pins
----

============ ============ =====================================================================
pin          domain       function
============ ============ =====================================================================
VDDA         3.0 to 3.6 V analog supply
VDDD         1.08 to 1.32 V control supply, feeds only the level shifter inputs
VSS          0 V          ground and substrate
PD           VDDD         1 powers the macro down and holds VREF at ground
TRIM4..TRIM0 VDDD         trim code, binary, 16 is the centre
VREF         0.967 V      output, for 10 pF of cap_cmim and a next-stage input
============ ============ =====================================================================

Characteristics
---------------

Worst case is over tt, ss (3.0 V, -20 C), ff (3.6 V, 100 C), sf (3.6 V, -20 C, VDDD 1.08 V) and fs
(3.0 V, 100 C), with 40 mismatch samples at each corner where marked.

==================================================== =========== ============ ===========
parameter                                            typical     worst        limit
==================================================== =========== ============ ===========
VREF_TARGET (zero-TC output of code 16 at tt)        0.967 V
Error after trim, -20 to 100 C, 3.0 to 3.6 V (40)    0.21 % [1]_ 0.53 %       1.5 %
Box TC, -20 to 100 C (40)                            13.7 [1]_   45.7 ppm/C   80 ppm/C
Largest trim step (40)                               0.344 % [2]_ 0.375 %     0.4 %
Trim reach beyond the target (40)                    4.1 % [2]_  0.31 %       0 % or more
Before-trim spread at code 16, 3 sigma (40)                      -4.4 %       6 %
PSRR, DC to 10 kHz                                   -48.1 dB    -44.9 dB     -40 dB
DC line sensitivity                                  4.05 mV/V   4.90 mV/V
Active current                                       15.7 uA     23.1 uA [3]_ 24 uA at tt
Power-down current, 100 C                                        6.6 nA       100 nA at ff
VREF in power-down                                               0.0003 mV    10 mV
Settling to 0.5 % after PD release                   8.1 us      18.7 us      20 us
Settling to 0.5 % after a 1 ms ramp crosses 3.0 V    0 us        0 us         20 us
Follower loop phase margin, code 0                   69.9 deg    69.3 deg     45 deg
Follower loop unity gain, code 0                     376 kHz     293 kHz
Output noise, 10 Hz to 100 kHz, from .noise          94.7 uV     108.6 uV     100 uV (stretch)
==================================================== =========== ============ ===========

.. [1] ``make`` at tt, nominal devices, trim code 16.
.. [2] ``signoff sim signoff/talgap.toml trim --corner tt --samples 0``.
.. [3] At ff. The limit applies at tt.

The core loop is positive feedback with a return ratio of at most 0.59 at every corner. It never crosses
unity, so it has no phase margin, and the specification's core-loop row is still open.

Curves
------

.. image:: plots/vref_temperature.png

Trimmed VREF from -20 to 100 C at each corner's supply, nominal devices (``make plots``).

.. image:: plots/vref_code.png

VREF against the trim code at tt, 27 C and 3.3 V (``make plots``). The code 0 to 31 span covers -20 to
+18.75 percent of the code-16 current in the trim leg, and the output step falls from code 0 upwards.

Operation
---------

Trim
  Read VREF at 27 C at codes 8 and 24, interpolate the code that gives VREF_TARGET, read that code and its
  two neighbours, and keep the one nearest the target (``talgap/trim.py``). A trim write moves VREF by up to
  the full span, so the output must be allowed to settle again afterwards.

Power-down
  PD high cuts every branch and clamps every bias net and VREF to its rail. Release with PD low settles
  within 20 us. The level shifters draw only leakage at rest.

Power-up order
  Either supply may come first. While VDDD is absent, a leakage-held detector in the PD shifter keeps the
  macro powered down. The shifter follows the pin once VDDD passes 0.55 to 0.76 V on a slow ramp (level
shifter block bench), and 1.04 to 1.16 V on the 5 us ramp of the ``startup`` bench. VREF stays under
  1.7 mV until VDDD reaches 1.08 V at tt, ss, sf and fs, and reaches 48 mV at ff, where the shifter already
  follows a low PD from 1.04 V.

Limits of use
  The detector recovers only by leakage. A loss of VDDD while VDDA stays up leaves the macro running for
  more than 10 ms at 27 C and below, so the SoC must assert PD before it removes VDDD.
