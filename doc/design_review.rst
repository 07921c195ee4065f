Design review: cases that held for the plan
===========================================

Cases from a second review of the plan (architecture and specification), each checked against
the first transistor-level cut. Figures are from the schematic; the run that made each is named.

1. Limiter knee shift over corners
----------------------------------

The plan's cure for R2, current gain after a bare diode stack, steepens the limiter's curve but
leaves its knee made of gate-source voltages that move with the corner: a 0.3-0.45 V shift fills
the whole window between the 1.52 V point (<= 2 uA at ff_hot) and the 1.97 V point (>= 1.3 x
I_clamp at ss_cold). The case held. Fix built: the limiter has VREF, VBN and BV inputs
(``limiter VRECT VREF VBN BV VSS``); an OTA compares a tap of a stack of equal native diodes
with VREF and drives the shunt, and a plain stack with its own shunt holds VRECT while BV is low.
With each corner's VREF the knee sits at 1.82-1.83 V at all three corners (``make
limiter-sweep``, knee table in ``docs/design-notes.md``).

2. Limiter stability only with the load connected
-------------------------------------------------

With EN low the switch is open and the loop sees C_R alone, without the load's capacitance and
the switch's damping; a bench that keeps EN high can pass while the limiter misses its margin in
a normal state of the enable pin. The case held for the plan's bench. Fix built: ``limiter_loop``
runs the step once with EN high and once with EN low and reports the lower phase margin as
``pm_deg`` (it also prints both).
