Controller
==========

``talgap_ctrl`` is not built yet. It runs in the core domain from the SoC's 10 MHz always-on clock,
holds the trim code and sequences power-down and wake-up. This page fixes the behaviour that its RTL
and its self-checking bench must have.

Ports
-----

=========== ========= ===================================================================
port        direction function
=========== ========= ===================================================================
CLK         in        10 MHz always-on clock
RST_N       in        asynchronous reset, active low
PD_REQ      in        power-down request from software, synchronised into PD
TRIM_WR     in        one-cycle strobe that loads TRIM_D
TRIM_D[4:0] in        trim code to store
PD          out       to the macro's PD pin
TRIM[4:0]   out       to the macro's TRIM4..TRIM0 pins
READY       out       VREF is within 0.5 % of its final value
=========== ========= ===================================================================

Behaviour
---------

* Reset sets PD high and the trim register to 16.
* READY is held low while PD is high.
* Every fall of PD and every trim write clears READY and restarts one 25 us timer (250 cycles).
  The timer counts only while PD is low, so a trim write made in power-down does not shorten the
  wait after release.
* READY rises when the timer expires with PD low, and drops at once when PD rises.
* READY assumes that VDDA is already above 3.0 V, which the SoC's supply monitor reports.

The bench must cover at least these sequences, each of which a timer started only by the fall of PD
gets wrong:

#. Reset, a trim write with PD_REQ still high: READY stays low for as long as PD stays high.
#. A trim write, then PD released 20 us later: READY rises 25 us after the release, not 5 us.
#. A trim write while READY is high: READY drops at the write and rises 25 us later.
