Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and the fix that went in.

Core stuck at zero current after a kick
---------------------------------------

A 2 uA pulse into KICK raised the translinear gate to 1.4 V, but PBIAS never left VDDA and the core
fell back to zero current once the pulse ended (dev run of the four analog blocks at tt).
The cause was a netlist slip: the drain of the upper M3 device was a dangling net instead of PBIAS,
so M3 could not pull the mirror on. The drain now lands on PBIAS, and the core starts.

Operating point lost in NaN at zero current
-------------------------------------------

The first operating point of the core failed with "the temperature limiting function received NaN".
The npn13G2 subcircuit enables self-heating by default, and its thermal node has no defined state when
the diodes carry no current. Self-heating is switched off on every npn13G2 instance (``selft=0``).
At 3.4 uA and 0.7 V the kit's thermal resistance of about 11 K/mW gives under 0.03 mK, so nothing is lost.

Follower loop in a relaxation oscillation
-----------------------------------------

The first follower was an unbalanced PMOS pair with a 1:4 NMOS mirror load driving an NMOS shunt at VREF,
Miller-compensated with 1.35 pF. At tt, VREF swung between 0.99 and 1.31 V with a period near 170 us.
The pair's transconductance through the 1:4 mirror was about 56 uS, which puts the unity-gain frequency near
6 MHz, far above the output pole of about 0.7 MHz set by the shunt's 40 uS into 10.5 pF.
The follower was redrawn: M4 runs at a fixed sink current, its drain D drives a wide PMOS source follower
onto VREF, and 3.75 pF at D sets the dominant pole. There is now one high-impedance node, and VREF settles.

PTAT gain too high at the first sizing
--------------------------------------

With M5 at W = 5 um the centre code rose by 1.5 mV/K at tt (1168 ppm/C), a gain about 1.8 times too high.
The gain term carries the mobility's temperature dependence, so it rises faster than dVBE and the zero-TC
point sits lower than the ideal-sum estimate, near 0.96 V. M5 was widened in steps to W = 11.4 um, which puts
the flattest code at 16 to 18 at tt (22 ppm/C at code 16 before trim).

Trim span too narrow after the gain fix
---------------------------------------

With the gain set for zero TC, M5 runs in moderate inversion and its VSG follows the current more weakly than
the square law, so a current span of plus or minus 20 percent moved VREF by only plus or minus 1.9 percent.
The base leg was cut from 64 to 48 um, which widens the span at 27 C to -3.6 and +3.1 percent of VREF.

Trim legs had nowhere to steer
------------------------------

Each binary leg is steered either to ITRIM or away, so that LADP sees the same load at every code.
The plan's port list of the trim cell has no VSS, so the unused current had no return. VSS was added to
``talgap_trim``, and the off switches steer into it.

Zero-TC point below the middle of the range
-------------------------------------------

The first target, 0.960 V, came from a centre code whose parabola peaked at 15 C (``make target``).
A trimmed part then fell by 2.7 mV from 15 to 100 C, a box TC of 23 ppm/C at tt.
M5 was narrowed so that the centre code peaks near 40 C, the middle of -20 to 100 C, and the box TC
at tt fell to 12 ppm/C (``make reference``). The target moved with it.

Trim reach of one sample in 40 down to 0.42 percent
---------------------------------------------------

The ``trim`` bench at tt with 40 mismatch samples gave a 3 sigma before-trim spread of plus or minus
3.7 percent against a span of -3.6 and +3.1 percent, and one sample cleared the end of the range by only
0.42 percent. The base leg was cut from 48 to 40 um (96 to 80 trim units) and M5 narrowed to hold the zero-TC point at
code 16. The span at 27 C is now -4.4 and +3.7 percent with a largest step of 0.26 percent (tt, nominal).

Slow settling after power-down release
--------------------------------------

The first ``settle`` run at tt gave 23.5 us from PD release to within 0.5 percent, against 20 us, and a
development run at ss gave 41.5 us. The core was running 2 us after release. The follower was the slow part.
While VREF is still low, M4 takes the whole of ITRIM and drives D up to about 1.75 V, far above its final
0.37 V. D then falls only at the 0.5 uA sink into 3.75 pF, and in that time the four pull-ups keep charging
VREF, which overshot to 1.8 V before it came back. We raised the pull-ups from four to twelve core units
(4.1 uA), cut the compensation at D from 3.75 to 1.35 pF, and widened the output device XMSH from 60 to
180 um so that its VSG at three times the current leaves the sink at D its headroom at ss. The follower loop
keeps 70 degrees at 379 kHz (tt, code 0), release settles in 8.1 us at tt (``settle`` bench), and a
development run at ss gave 16.6 us. VREF still overshoots after release, to 1.9 V at ss, because D still has to come down from near
ITRIM. The active current rose from 12.8 to 15.6 uA at tt.

Trim reach short at the sf corner
--------------------------------

The first whole ``signoff run`` gave a trim reach of -0.20 percent for sample 11 of 40 at sf: its output at
code 16 sat 3.5 percent below the target, and code 31 lifted it by only 3.3 percent. The sf corner moves the
untrimmed mean by about -0.9 percent, so the upper end has less room than at tt. The trim unit was widened
from 0.5 to 0.6 um and the base leg cut from 80 to 64 units, which keeps the current at code 16 (48 um of
width) and the target, and spans -20 to +18.75 percent of that current. The ``trim`` bench then gave a
reach of +0.31 percent (sf, sample 11) and a largest step of 0.375 percent (fs, sample 28, limit 0.4).

Both power-down lines high while VDDD comes up
----------------------------------------------

In the ``startup`` case with VDDA first and VDDD 100 us later, the PD shifter showed PDH and PDL both
high for about 5 us at ff. DET still held HN low while the input, already valid, pulled LN low, and each
output inverter followed its own latch node. The blocks then saw power-down on their PDH switches and
normal operation on their PDL switches at the same time, and ngspice stopped with a timestep too small at
KICK. OUTL is now the inverse of OUTH, so the two lines are always complementary.

The same case still stopped the solver at other corners with everything at zero current, on steps of
0.2 us taken while DET falls into the latch flip. With ``trtol=1`` in the simulator options the truncation
error check takes shorter steps there, and all five corners run (``startup`` bench, one corner at a time).

Target history
--------------

=========== ===================================== ================
VREF_TARGET zero-TC temperature of the centre code cause of the move
=========== ===================================== ================
0.960 V     15 C                                  first cut
0.964 V     40 C                                  M5 narrowed for the middle of the range
0.967 V     43 C                                  base leg cut to 80 trim units (40 um), M5 narrowed again
=========== ===================================== ================
