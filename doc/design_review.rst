Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification, the plan and the locked limits and who worked
concrete cases by hand. A second reading of the plan and the specification
added one more case. The table keeps each finding with its failing case,
its severity, what was done and the test or run that covers it. Figures are
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A bit is short, so its two port capacitances act as one node. Ideal
       60 fF bits between three 150 pH coils reach only 7.8 dB return loss
       at ff_cold, before any switch capacitance, and the bare ports make it
       worse.
     - high
     - End coils l0 and l4 are kept, because the end nodes are 89 fF
       (bit_2db) and 100 fF (bit_4db), well above 25 fF. Each bit states
       its node capacitance once, in its schematic, and the five coils were
       sized on the cascade of the real bits at all four corners.
     - sparams, row return_loss at every corner. The model's per-corner
       cascade comes with the model, which is not built yet.
   * - 2
     - Every step drifts the same way at a corner. A matched T sized at tt is
       off by up to 0.19 dB at ff_cold from rsil alone, and the reference
       path adds to it.
     - high
     - Series-heavy T in every bit, no bridged form. The bits were sized
       over tt, ss_hot, ff_cold and ss_cold together, with the shunt
       switches large enough that Ron is a small part of each shunt arm
       (see the design notes, "Steps fell at ss_cold").
     - sparams, row rms_amp_err at every corner; ``make bits`` records each
       bit's step and phase at the four corners in runs/bits. The crossing
       runs outside CI are not made yet.
   * - 3
     - Power-down asserted over code 1111 reads as code 15 whether or not pd
       reaches any slice, so a slice that misses pd goes unseen.
     - high
     - The states bench asserts pd over 0000 and over 0101, each judged
       against 7.5 dB in the RMS figure, and prints pd_error_db. The wakeup
       bench fails unless the held level is 7.5 dB (within 1 dB) below the
       final one.
     - states, rows function_typical and function; wakeup. The planted
       logic fault (pd of the 4 dB slice tied to vss) comes with the faults,
       not built yet.
   * - 4
     - A 6 ns slot is four gate time constants at ss_cold, so the window
       measures settling. Idle current read 6 ns after an edge still holds
       the gate charging current.
     - medium
     - states uses 12 ns slots and their last 2 ns. idle uses 25 ns slots and
       their last 5 ns. wakeup runs 25 ns past release and takes the final
       level from its last 2 ns.
     - states, idle and wakeup as built.
   * - 5
     - Any capacitive path between a bit's input and output sits beside
       Ms's off capacitance and adds lead. Ca, Cb and Rs in series across a
       4 dB bit raise its lead from 1.8 to 2.8 degrees.
     - high
     - Ca runs from the T's centre to the branch node, Cb from the shunt
       switch's drain to it, and Rs from it to vss. Nothing capacitive joins
       a bit's ports except Ms.
     - sparams, row rms_phase_err at every corner; bits for each bit's phase.
   * - 6
     - The planted faults could not fail their rows: a halved resistor
       moves model and transistors alike, a capacitor slip in the 2 dB bit
       moves the phase by about 2 degrees, and one via of many leaves LVS
       matched.
     - medium
     - No fix yet. The faults come with the model and the layout, and are
       listed as pending.
     - The faults check of ``signoff run``, once the faults are built.
   * - 7
     - Once the core is extracted there is no bit subcircuit left, so a
       model built from per-bit decks would fall back to schematic bits.
     - medium
     - No fix yet. The model, when built, measures each section of the core
       between its coil ports, so it runs unchanged on schematic and
       extracted netlists.
     - model bench and row model_agreement, not built yet (pending).
   * - 8
     - With AC-coupled ports the pushed gate charge at power-down release
       must leave through the core's DC returns. With 0.5 pF coupling the
       plan's case estimated about 0.3 dB of extra loss 10 ns after release
       at ss_cold, which DC-coupled benches never show.
     - medium
     - The case held in part. The port DC level rises by about 100 mV at
       release and decays with a time constant near 4.5 ns (tt) and 7 ns
       (ss_cold) through the eight 10.4 kOhm returns (1.3 kOhm in all), but
       its effect on the level is small, and the envelope settles within
       0.2 dB in 3.5 ns at ss_cold. The circuit is unchanged.
     - wakeup_ac (both ports through 0.5 pF cap_cmim), the project's own
       row wakeup_ac_coupled at every corner.
