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
       against 7.5 dB in the RMS figure, and prints pd_error_db. Both
       wake-up benches start in code 15, assert pd as the code pins fall to
       0000 and print how far the held level lies from that of code 15
       (held_error_db). The project's rows pd_held, pd_held_typical and
       pd_held_ac_coupled hold it to 0.1 dB, a fifth of the smallest step.
     - states, rows function_typical and function; wakeup and wakeup_ac,
       rows pd_held and pd_held_ac_coupled at every corner and
       pd_held_typical at tt. The planted logic fault (pd of the 4 dB slice
       tied to vss) reads 3.66 dB on pd_held_typical.
   * - 4
     - A 6 ns slot is four gate time constants at ss_cold, so the window
       measures settling. Idle current read 6 ns after an edge still holds
       the gate charging current.
     - medium
     - states takes each level over the last 2 ns of its slot, idle averages
       the last 5 ns of 25 ns slots, and both wake-up runs take the final
       level from their last 2 ns. The lengths were first 12 ns per states
       slot and 25 ns past release, and were cut to what the extracted core
       was measured to need (design notes, "CI past its aim"): 8 ns slots,
       15 ns past release, and 40 ns with AC-coupled ports.
     - states, idle, wakeup and wakeup_ac as built.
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
     - sparams, row rms_phase_err. The circuit phase fault cb_to_vss (Cb of
       the 4 dB bit joined to vss) fails it at every corner.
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
       together, and its build remakes both. The layout fault patches the
       layout script alone, since its slip is in the drawing: the 4 dB
       series switch's gate drawn without contacts.
     - The faults check of both configurations. The circuit and logic
       faults of signoff/rovstep.toml fail their rows with LVS still
       matched, and the layout fault of signoff/rovstep_core.toml fails
       lvs.

Review of the drawn core
------------------------

The drawn core, the model, the faults and the datasheet were read as layout
script, extracted netlist, benches and documents, and CI was rerun on a
clean clone with an empty HOME. Figures after each fix are from the extracted
core and name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - G1
     - Each bit's shunt switch source and correction resistor reached the
       TopMetal2 ground only through 1 um Metal1 and Metal2 straps 80 to
       125 um long, and the macro met the chip's ground at one 1 um Metal2
       pin. Capacitance-only extraction made vss one ideal node. With the
       straps estimated (4 to 6 ohm and 90 to 135 pH per bit) the RMS phase
       error read 7.9 to 11.8 deg, and 15% of that estimate still added
       0.7 to 1.2 deg.
     - high
     - Each bit is drawn over a TopMetal2 island of its own, its shunt
       switch on a pad stacked straight up to it and its correction
       resistor ending on a stack of its own. The islands are core pins
       gnd0 to gnd3 on the core's edges, vss has TopMetal2 pins beside rfi
       and rfo and along the north edge, and the macro joins each gndK to
       vss through the path's estimated R and L (0.54 to 1.56 ohm and 4.0
       to 7.1 pH, printed by layout/rovstep_core.py). The bits and coils
       were sized again with it in over the five corners and five
       crossings. The RMS phase error is 3.45 deg at ss_bcs_cold and 3.88
       deg with twice the estimate, so the 4 deg stretch holds.
     - Every RF row of ``signoff run signoff/rovstep.toml`` with the
       estimate in; ``make ground`` (runs/ground, the estimate at 0, 0.5, 1
       and 2 times); ``make crossings`` (runs/crossings); tests/test_wiring.py
       holds the macro netlist to the printed estimate.
   * - G2
     - The faults check builds its copies at once, and the kit's PCell
       library writes and deletes one fixed file in Python's temporary
       folder as KLayout loads it. On a clean clone one fault build died
       with FileNotFoundError for that file, so any landing could fail by
       chance.
     - high
     - Every KLayout run of the build has its own temporary folder under
       build/ (TMPDIR in the Makefile).
     - tests/test_layout_builds.py starts four layout builds at once in
       four copies of the project and requires all four to succeed; the
       faults check in CI.
   * - G3
     - On the 7 to 8 carry the output rose up to 1.33 dB above code 7's
       level at ss_bcs_cold, because three bits released before the 4 dB
       bit attenuated.
     - medium
     - Each driver slice releases later than it attenuates: ``ser`` is the
       NAND of the NOR output and a copy of it delayed through a 20 kOhm
       rhigh and an MOS gate capacitor, so an attenuating edge passes at
       once and a releasing one waits. The largest rise over the major
       carries is 0.019 dB (ff_cold), and the slowest wake-up 3.16 ns
       (ss_cold).
     - carry (the major carries in both directions), the project's row
       carry_rise at every corner, at most 0.3 dB; carry_major (7 to 8 and
       back), row carry_rise_major, which the fault delay_on_attenuation
       fails at 3.14 dB at tt.
   * - G4
     - The core was mostly empty, 23,967 um2, with the correction
       capacitors tens of microns from their T and up to 50 um of Metal3 in
       each correction branch.
     - low
     - Each bit is packed around its T with its correction capacitors
       beside it, and the driver slice is drawn in two rows. The core is
       145.6 x 86.8 um, 12,627 um2, about 5% over the 12,000 um2 aimed at.
     - rovstep_core.area_um2 of ``signoff run signoff/rovstep_core.toml``.
   * - G5
     - Merging the extracted fingers follows the kit's model, static
       current stays far inside its limit at hot corners, and the model's
       agreement is tight because the sections barely couple. Checked and
       sound.
     - none
     - None.
     - ``make fingers``; idle.

Review of the grounded core
---------------------------

The redrawn core with each bit's ground estimate in was read as layout
script, wiring report, macro netlist, driver slice and benches, and CI was
rerun on a clean clone with an empty HOME. Both configurations ended with
SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - H1
     - CI took 36 min 17 s on 8 cores against its aim of 30. The faults
       check took 1300 s of it, most in the release-delay fault rerunning
       the 90 ns carry bench at five corners and the pd fault rerunning the
       216 ns states bench at tt.
     - medium
     - The release-delay fault now fails carry_rise_major, 18 ns of the 7
       to 8 carry and back at tt. The pd fault fails pd_held_typical, the
       level held in power-down in the wakeup run at tt against that of
       code 15 just before it. The states slots and the wake-up runs were
       cut to the settling measured on the extracted core.
     - CI time on a clean clone (design notes, "CI past its aim").
   * - H2
     - README and datasheet still gave the first drawing's figures, area
       and pins, and the datasheet's switching plot the old carry spike.
     - low
     - Both are regenerated from the sign-off run of the redrawn core.
     - README and datasheet figures, each naming its run.
   * - H3
     - Each bit's ground path is 4 to 7 pH and 0.5 to 1.6 ohm. In the
       review's own runs the phase row held with eight times that estimate
       (6.47 deg at ss_bcs_cold) and the stretch with twice, and held-out
       crossings stayed inside the rows. Checked and sound.
     - none
     - None.
     - ``make ground``; the carry rows.

The serial control interface was reviewed as RTL, bench, flow script and
serial bench before it was committed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - The transistor-level serial bench at every corner would add about
       80 minutes of CPU to CI, twice what the aim leaves.
     - medium
     - CI holds serial_error and serial_latch_settle at tt. The five corners
       run in ``make serial``, kept under runs/serial.
     - runs/serial; design notes, "The serial bench cost a minute per
       nanosecond of carrier".
   * - S2
     - In parallel mode rst_n does not reach the bank, so a chip that resets
       with mode low keeps whatever the pins say.
     - low
     - As specified: the pins stay in control in parallel mode. The datasheet
       says so.
     - Icarus bench, mode and reset sections.
   * - S3
     - The path from rst_n through the latch to bank_pd is asynchronous and
       has no bound in the constraints.
     - low
     - Not bounded yet. The serial bench measures it on the extracted core:
       the level after reset in mid-frame is within its code's at every
       corner.
     - serial bench, the rst_n change.
   * - S4
     - The platform's KLayout deck reports 15 density errors on the bare
       interface block.
     - none
     - Density belongs to the chip after fill; ctrl_drc counts the deck with
       its density rules left out, and the flow prints the density count.
     - ``make flow``, runs/ctrl/flow.txt.
   * - S5
     - The serial bench simulates Yosys's netlist, not the routed one, so the
       flow's 8 hold buffers and 14 port buffers are missing from it.
     - low
     - Their delay is in the timing table from OpenSTA; the settling margin
       (3.51 ns worst against 10 ns) covers the few hundred picoseconds.
     - ``make flow``; ``make serial``.


Review of the phase shifter plan
--------------------------------

The plan for rovphase was reviewed before any of its circuits was designed,
by hand calculation on ideal lumped parts and one short simulation of a
98.8 um switch (6.6 ohm on at tt, 9.2 ohm at ss, 85 C and 1.08 V; 18.2 fF
drain to source and 44.6 fF drain to ground off). The plan was changed as
below and no limit was touched. Figures in this table's last column are from
the schematic of the first whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P1
     - The 45 and 90 deg bits as switched low-pass pi sections follow
       cap_cmim directly, since their reference state is a through with no
       MIM capacitor. With ideal parts sized at tt, 0.9 and 1.1 times C move
       the 90 deg bit by 5.7 deg and the 45 deg bit by 2.4 deg, and the
       31-code RMS reaches 6.9 to 9.4 deg at the capacitor corners. The plan
       also gave the MIM spread as 10% where the kit's corners span 20%.
     - high
     - The 45, 90 and 180 deg bits are switched high-pass and low-pass pairs,
       whose two states both hold capacitors and coils. The spread is taken
       as 0.9 to 1.1 of typical.
     - sparams, rms_phase_err at every corner; each bit's step at tt_cap_bcs
       and tt_cap_wcs from ``make phase-bits`` (runs/phase/bits.txt); the
       coil tolerance run, ``make phase-coils`` (runs/phase/coils.txt).
   * - P2
     - The phase budget did not close. A switched shunt capacitance's step
       goes as C to a power between 1 and 1.5, so the 11.25 and 22.5 deg
       bits alone move by 1.5 and 2.9 deg at 33 GHz over the capacitor
       corners, and with extraction and the largest of 30 mismatch samples
       the total passed 5.625 deg.
     - high
     - The budget takes every bit's real spread and adds ladder, extraction
       and mismatch linearly. The 22.5 deg bit measured 2.6 to 3.1 deg as a
       split shunt capacitance, so it became a series capacitor that is
       bypassed by a switch while a shunt capacitor arm lags, both states
       holding MIM capacitors (0.66 deg at most over the capacitor corners
       and the band, alone).
     - sparams, rms_phase_err and lowv_yield; runs/phase/bits.txt.
   * - P3
     - The transient budget was about ten times too small: rovstep's states
       run takes 10 to 12 minutes per corner, and rovphase has three times
       the switches and at least 13 slots.
     - medium
     - The slot length comes from the settling measured on the first whole
       circuit, and the function run was timed at tt (design notes, "Slot
       length of the phase shifter"). Faults are aimed at sparams and the
       short pd bench.
     - the function run's time in the design notes; CI time.
   * - P4
     - Halving the 180 deg bit's high-pass capacitor moves the model's and the
       macro's RMS phase error alike, so model_agreement can never fail on
       that fault's second entry.
     - medium
     - A project row, model_rms_phase_err, holds the model's own RMS phase
       error to 5.625 deg at every corner, and the second entry names it.
       The model bench is not built yet, so the row and the entry stand in
       signoff/pending.
     - faults check (hp_cap_half on rms_phase_err); the model entry is
       pending.
   * - P5
     - With pd lost on the 11.25 deg slice, power-down reads code 30, an
       11.25 deg error that adds only about 3.2 deg to an RMS over 13
       windows, so the function row passes.
     - medium
     - A short pd bench prints the power-down window's phase and level
       against code 31, and the row pd_error holds it to 5.625 deg. The
       wake-up run prints its held phase against code 31 too (row
       wakeup_held). The logic fault is that slip.
     - pd_error; the pd_slice0_low fault.

Review of the first phase shifter and the serial interface
----------------------------------------------------------

The landed first whole circuit of rovphase (on the schematic), the serial
control interface and the compact rovstep core were read as netlists,
benches, waveforms and documents, rovphase's figures were recomputed from its
Touchstone files and its function run's output demodulated on their own, and
CI was rerun on a clean clone in an environment without TERM. The findings
and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - V1
     - In CI without TERM the flow's synthesis stalled in Yosys's first ABC
       pass, both processes idle, until the bench was ended after 30
       minutes; nine rows had no value and rovstep ended SIGNOFF FAIL. The
       flow script had set TMPDIR to its run folder's long path, so ABC
       echoed a long line; with TERM set or a short TMPDIR it passed.
     - high
     - The flow gives Yosys a fresh short TMPDIR under /tmp, removed
       afterwards, and each stock flow step runs under a guard: a step with
       no CPU and no log growth over 24 polls 5 s apart is ended and rerun,
       at most twice, and flow_reruns prints the count (design notes, "The
       flow stalled in synthesis without a terminal").
     - tests/test_stall.py: synthesis from a 130-character run folder with
       TERM unset, a step that stalls once (rerun, pass) and one that
       always stalls (clear failure); the final clean-clone CI runs with
       TERM unset.
   * - V2
     - Mean insertion loss was 11.89 dB at ss_hot against 12 on the
       schematic, one crossing already over 12 dB, with no room for the
       drawing.
     - high
     - A loss budget by part from the sections bench (design notes, "Loss
       budget of the phase shifter"); 330 ohm across the 45 and 90 deg
       high-pass capacitors let two DC returns go; larger switches; the line
       coils sized on the loss; then the bits and coils sized again on the
       extracted core. The 11 dB aim was missed after three attempts on the
       schematic (11.15 dB at ss_hot) and one on the extracted core, and
       stands in signoff/pending; the row holds on the extracted core at
       11.79 dB (ss_hot) and 11.96 dB at the worst crossing (ss_bcs_hot).
     - mean_insertion_loss at every corner on the extracted core;
       ``make phase-crossings`` on both views (runs/phase); runs/attempts
       phase_loss_1 to phase_loss_4.
   * - V3
     - Every odd code lay 0.85 to 0.9 dB below its even neighbour at
       ss_cold and ss_hot, set by the 11.25 deg bit.
     - medium
     - A wider switch with the line coils on either side of the bit's node
       sized with it, first on the schematic and again on the extracted
       core (l3 79.2 to 115.1 pH). The bit's two states lie 0.04 to 0.23 dB
       apart at the five corners on the extracted core, within the 0.25 dB
       budget.
     - rms_amp_err; amp_diff_code1_db printed by sparams at every corner.
   * - V4
     - The 180 deg step ran from +0.03 to -3.14 deg of error across 31 to
       33 GHz at ss_cold, so every corner's worst frequency was a band edge.
     - medium
     - The pair sized on its step at 31, 32 and 33 GHz on the schematic,
       and on the extracted core with the pi capacitors set to centre the
       corners' spread. At the slow corners the step still falls 3.3 deg
       across the band, so the worst error is 1.74 deg (ss_cold, 31 GHz)
       against the 1.5 deg aim after three recorded attempts; the aim stands
       in signoff/pending. The RMS phase error row reads at most 2.61 deg.
     - rms_phase_err and its worst frequency; runs/attempts phase_slope_1
       to phase_slope_3 (code 16 against code 0 from the Touchstone files).
   * - V5
     - A change of the 180 deg pair dipped the output 35 to 45 dB for a few
       hundred picoseconds and settled in about 2.5 to 3 ns at tt, with no
       figure for it while the function row assumes each slot settled.
     - medium
     - The states run prints settle_ns, the longest time from a code change
       to staying within 2 deg and 0.2 dB of the new code, with its slot and
       the dip; the own row switching_time holds it at most 4 ns at every
       corner. It reads 1.72 to 3.50 ns (ss_cold) on the extracted core,
       with dips of 32.5 to 43.6 dB.
     - switching_time at every corner in ``signoff run
       signoff/rovphase.toml``.
   * - V6
     - Checked and sound: the recomputed sparams figures, power-down, the
       serial interface's RTL and its flow's slack, and the serial bench's
       Yosys netlist without the routed buffers.
     - none
     - None.
     -
