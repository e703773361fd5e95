Design review: cases from the second review of the plan
=======================================================

The second review read the plan and the specification; it simulated nothing. Each case below held for the plan as
written. The test or run that answers each one, and its result, are rows C1-C3 of the project's review table
(``doc/review.md``).

C1. Band search against the overlap row
   The search accepts a band only if its counts at 0.45 V and 0.75 V bracket the target. So an overlap measured
   over the wider 0.35-0.85 V window can pass while the search steps between two bands forever. The oscillator
   bench now judges fmin, fmax and the overlap over 0.45-0.75 V. The logic must end the search on the nearer band
   when neither band brackets the target. The logic is not built yet.

C2. Phase margin at other lock voltages
   Kd falls as vctrl rises, and a code chosen from the average Kd can leave the margin under 50 degrees at a lock
   point near 0.75 V. The code should come from Kd and Kvco at the expected lock voltage, and the model should
   report its worst figures over 195-205 MHz. Neither the model nor the code choice is built yet.

C3. Three edges in the trim ring
   Closing the ring while the line holds two edges can leave three circulating, and trim then reads a third of Kd.
   The delay line now holds its input low on ``ring`` and closes the ring only after a timer longer than its slowest
   delay. A ring closed on a running 200 MHz input carries one edge. The logic must still wait before it counts.
