Design review
=============

The plan went through two reviews, both by reading. Each finding below held for the plan, and
each has a fix in the circuit or the plan and a test or run that shows it. Results are from
``signoff run signoff/talgap.toml`` on the schematic netlists unless another run is named. Open items
stand in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 20 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R0
     - A 1.2 V target gives 560 ppm/C on the kit's HBT model.
     - high
     - Trim to the zero-TC output of the centre code at tt, written once as VREF_TARGET (0.967 V, ``make target``).
     - ``trimmed`` rows at five corners and 40 samples
     - Worst error 0.53 % (fs, sample 31), worst box TC 45.7 ppm/C (ss, sample 16).
   * - O1
     - VREF = VBE - VGS4 + VGS5 puts the M4/M5 node at -0.3 V at ss, -20 C, 3.0 V.
     - high
     - VREF = VBE + VGS5 - VGS4, with M4 and M5 of one type and length, both in ``talgap_follower``.
     - ``make headroom`` at ss and ff
     - Every analog MOS keeps vds above vdsat. The least margins are 63 mV (follower sink XNS, ss) and 93 mV (core cascode XPC3, ff), short of the 300 mV that every stack should keep, so this stays open.
   * - O2
     - The gain formula had the sign of M1's overdrive wrong, so the centre code would sit near 1.42 V.
     - high
     - Formula corrected and the centre code sized for zero TC at tt.
     - ``trim``, untrimmed error at code 16
     - -0.06 % at tt without mismatch, mean -0.34 % over 40 samples at tt.
   * - O3
     - A step of VDSAT5 dI/(2I) over a current span of 30 % gives 0.51 % steps.
     - high
     - A current span of -20 to +18.75 % around the code-16 current.
     - ``trim`` at tt without mismatch
     - Largest step 0.344 % (limit of the finding 0.35 %).
   * - O4
     - One PD net at VDDD levels on the VDDA switches draws about 20 uA.
     - high
     - The pin reaches only its level shifter. Every block takes PDH and PDL at VDDA levels.
     - ``supply``, power-down current of each source apart
     - At ff, 6.0 nA from VDDA, 0.6 nA from VDDD and 0.8 pA from the pin.
   * - O5
     - Rows marked extracted would still simulate the schematic.
     - medium
     - Layout keys in the configuration once the core and trim array are drawn.
     - Extracted netlists in the report and a planted layout fault
     - Not built yet. The layouts and their fault are on the pending list.
   * - L1
     - At 3.6 V, VDDA is still 0.53 V low 20 us after it crosses 3.0 V.
     - high
     - Line sensitivity under 5 mV/V, the 3.0 V instant taken from the ramp's own points, the final value read 200 us after the ramp.
     - ``settle`` at five corners, line sensitivity printed
     - Within 0.5 % at the crossing at every corner (0 us). Worst line sensitivity 4.90 mV/V (ff).
   * - L2
     - Bias nets drift on leakage during a long power-down.
     - high
     - Every bias net is clamped to its rail while PDH is high.
     - ``startup`` with the bias nets forced low, to mid-supply and high until release, at five corners
     - Worst final error 0.34 % (ss) over all cases.
   * - L3
     - With VDDA up and VDDD absent, the PD shifter settles by mismatch.
     - medium
     - DET, a leakage-held node, forces the PD shifter to power-down while VDDD is absent.
     - ``startup`` with VDDA first and VDDD 100 us later, and the reverse, and the ``ls_supply`` block bench
     - VREF stays under 1.7 mV before VDDD is valid at tt, ss, sf and fs. At ff it reaches 48 mV, because the shifter already follows the low pin from 1.04 V. This is listed.
   * - L4
     - A core stuck at zero current passes settling, current and trim rows.
     - medium
     - Every bench checks that VREF is within 10 % of target and that the core runs, and prints no figure otherwise.
     - Planted fault with KICK cut from the core, against ``startup`` and ``settle_pd``
     - Both entries fail as they must.
   * - L5
     - A trim write while READY is high moves VREF by several percent.
     - low
     - The wake timer restarts on every trim write.
     - Controller bench
     - The controller is not built yet. The rule is in doc/controller.rst.
   * - B1
     - Gain spread grows the largest step past 0.4 %.
     - high
     - Trim unit of 0.6 um and a 64-unit base leg.
     - ``trim`` at 40 samples and five corners
     - Largest step 0.375 % (fs, sample 28). Smallest reach +0.31 % (sf, sample 11).
   * - B2
     - Ladder VTH mismatch is constant in temperature and costs 3.1 ppm/C per output mV after trim.
     - high
     - Ladder and trim devices of 20 um2 (PMOS) and 50 um2 (NMOS) or more, M1/M3 near 100 um2 with M3 as a stack.
     - ``trimmed`` at 40 samples and five corners, and an offset table from one pair at a time
     - Worst box TC 45.7 ppm/C (ss, sample 16). The offset table is not built yet.
   * - B3
     - The core mirror alone would give 22 mV/V.
     - high
     - Cascoded core mirrors and a linear budget of 5 mV/V (see case 2 below).
     - ``trimmed`` PSRR at five corners, DC line sweep in ``settle``
     - Worst PSRR -44.9 dB (ff), worst line sensitivity 4.90 mV/V (ff).
   * - B4
     - A follower at 85 kHz and 45 degrees rings for 20 us.
     - medium
     - Follower unity gain of 175 kHz or more with 60 degrees at code 0.
     - ``stability`` and ``settle`` at five corners
     - 69.3 to 70.4 degrees, unity gain 293 kHz (ss) to 464 kHz (ff). Release settles in 18.7 us at ss.
   * - B5
     - 1.08 V of gate drive against an sg13_hv threshold near 0.9 V, fighting the latch at 3.6 V.
     - medium
     - Current-limited latch (0.3/4 um) against 4/0.45 um pull-downs.
     - ``ls`` block bench through 1 kOhm with 1 ns edges, and the sf corner of every row
     - Slowest edge 5.4 ns at sf and 7.3 ns at ss (pytest block tests).

Second review
-------------

The second review worked the plan's logic and budgets again, by reading, and found two cases.

#. **READY can rise while VREF is at ground or still settling.** A timer started by the fall of PD or by a
   trim write raises READY with PD still high after a boot-time write, 5 us after a release that follows a
   write, and lets an active trim write go unflagged. The controller must hold READY low while PD is high,
   and let every fall of PD and every trim write clear READY and restart one timer that counts only with
   PD low. The rule and the three bench cases are in doc/controller.rst. The controller is not built yet.

#. **The supply rejection shares add up to twice the total.** The plan gave 4, 4 and 2 mV/V to the core,
   the trim leg and the follower against a total of 5 mV/V, with nothing for the ladder, and the core and trim
   errors add. We share the 5 mV/V as a linear sum: 1.5 for the core mirrors, 1.5 for the trim leg, 1 for the
   ladder and 1 for the follower bias. Only the total is measured. It is 4.05 mV/V at tt and 4.90 mV/V at ff
   (``settle``), and the ramp case settles at the 3.0 V crossing at every corner.

Limits found along the way
--------------------------

DET recovers only by leakage. If VDDD is lost while VDDA stays up and PD is low, the macro stays active for
more than 10 ms at 27 C and below, and powers down after 70 us at ff and 0.57 ms at fs (development
transients with VDDD switched off at 2 ms, in the note on the level shifter, power-down block and start-up).
Power-up in either order is covered.
