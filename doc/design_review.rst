Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification, the plan and the locked limits and who worked
concrete cases by hand. A second reading of the plan and the specification
added one more case. The table keeps each finding with its failing case,
its severity, what was done and the test or run that covers it. Figures in
this first table are from the schematic.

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
     - sparams, row return_loss at every corner, and the model bench's
       cascade of the core's sections at every corner (model_return_loss_db).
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
       bit's step and phase at the five corners in runs/bits, and ``make
       crossings`` the five crossings in runs/crossings (finding R1 below).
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
     - The amplitude fault halves the 4 dB bit's Rsh and is held by two
       rows, rms_amp_err on the macro and model_rms_amp_err on the model, so
       the slip is seen to move the model's figure (both move alike, so
       model_agreement cannot catch it). The phase fault sits in the 4 dB
       bit, where the lead is largest: Cb joined to vss in place of sh, which
       reads 8.5 to 12.1 deg at the five corners. The layout fault removes
       every contact of the 4 dB series switch's gate, not one via of many.
     - The faults check of ``signoff run`` on both configurations (five
       entries in signoff/rovstep.toml, one in signoff/rovstep_core.toml).
   * - 7
     - Once the core is extracted there is no bit subcircuit left, so a
       model built from per-bit decks would fall back to schematic bits.
     - medium
     - The model measures each section of the core between its coil ports
       (benches/sections.sp, a 50 ohm port on each of the eight RF nodes), so
       it runs unchanged on schematic and extracted netlists.
     - model bench, rows model_agreement and model_rms_amp_err at every
       corner.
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
       0.2 dB in 3.5 ns at ss_cold. The returns were then shortened to
       about 9.4 kOhm each (1.2 kOhm in all at tt), and the drawn core
       carries its own bound on the total: at most 2 kOhm, 1.7 kOhm at
       ss_cold.
     - wakeup_ac (both ports through 0.5 pF cap_cmim), the project's own
       row wakeup_ac_coupled at every corner; row dc_return of
       signoff/rovstep_core.toml (bench dc_return) at tt, ss_cold and
       ff_cold.

Review of the first circuit
---------------------------

The first circuit (bits, driver bank, core, coils and benches) was rerun on
a clean clone, and the runs behind each finding were made with ``signoff
sim`` on the schematic. The rows below keep those findings with what was
done. Figures after the fix name their run; the extracted ones come from the
drawn core (Magic's extraction, capacitance only, fingers merged).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Where Ron and rsil part ways every step moves the same way: slow
       transistors with low passives at -40 C and 1.08 V gave 0.486 dB
       RMS amplitude error with every step low, fast transistors with high
       passives at 85 C gave 0.478 dB with every step high, while the four
       corners then locked showed at most 0.264 dB.
     - high
     - The fifth corner ss_bcs_cold runs every row. The bits and coils were
       sized again on the drawn core over the five corners and the five
       crossings at once, minimising the worst of the ten RMS amplitude
       errors; the shunt switches grew so that Ron is a smaller part of
       each shunt arm. Before and after at every point are in the design
       notes ("Bits rebalanced on the drawn core").
     - Every row at ss_bcs_cold in ``signoff run signoff/rovstep.toml``;
       ``make crossings`` (runs/crossings, schematic and extracted).
   * - R2
     - Without the correction branch the RMS phase error is 8.6 deg at tt;
       the branch carries the phase row. A result, not a fault.
     - none
     - None. The planted phase fault is to slip the 4 dB bit's branch,
       where the lead is largest.
     - sparams, row rms_phase_err. The circuit phase fault is not built yet
       (signoff/pending, faults).
   * - R3
     - The first circuit's wiring estimates (5 fF per RF node) were small
       beside a drawn RF path, and the coils were sized on them.
     - medium
     - The core is drawn (layout/rovstep_core.py) and every row simulates
       its extraction; the estimates left rovstep_core.spice. Each bit
       states its node capacitance as measured on the extracted section
       (120, 178, 87 and 121 fF for the 2, 1, 0.5 and 4 dB bits, extracted,
       from sp runs of the sections at tt in the sizing script, which is not
       kept). The
       coils were retuned on the extracted core, and the drawn line's
       inductance, which Magic does not extract, is estimated from its
       length and taken out of each coil value (cells/rovstep.spice).
     - Every row of ``signoff run signoff/rovstep.toml`` on the extracted
       core at all five corners.
   * - R4
     - The p1db stair holds each level 1 ns; holding the source 10 ns at
       the reported compression level gives the same 0.99 dB.
     - none
     - None; the bench was found sound.
     - p1db
   * - R5
     - Code 0 recomputed three times inside one mismatch sample gives the
       same S-parameters, so one sample is one chip for all 16 codes.
     - none
     - None; the bench was found sound.
     - lowv_yield
   * - R6
     - Once rows simulate the extracted core, a circuit fault patched into
       the schematic alone fails LVS and never reaches its row.
     - medium
     - A circuit or logic fault patches the schematic and the layout script
       together, and its build remakes both (stated in signoff/pending
       under faults). The layout fault built now patches the layout script
       alone, since its slip is in the drawing: the 4 dB series switch's
       gate drawn without contacts.
     - The faults check of ``signoff run signoff/rovstep_core.toml``: the
       layout fault makes lvs fail. The circuit and logic faults are not
       built yet.
