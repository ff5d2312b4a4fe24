Design notes
============

Each entry is a failure met while designing rovstep, with its cause and the fix
that went into the circuit, a bench or the build. Figures are from the
schematic at the corner named.

Correction capacitor at the T's centre gave no lag
--------------------------------------------------

A first sizing in a linear model (ideal resistors, switches as Ron and Coff)
hung the correction capacitors from the T's centre node ``mid`` to ``vss``
through Rs. It corrected nothing: the 4 dB bit kept about 5 degrees of lead
whatever the capacitor. In the reference state ``mid`` follows the ports
through R1 and R2 in parallel, so a capacitor there loads the line equally in
both states and the phase difference does not move.

Fix: Ca goes from ``mid`` to the branch node ``x`` and Cb from the shunt
switch's drain ``sh`` to ``x``, with Rs from ``x`` to ``vss``. While the bit
attenuates, Mp grounds ``sh`` and the branch is a capacitive shunt on ``mid``
that lags the T path. In the reference state ``sh`` floats behind Mp's off
capacitance and the branch hardly loads the line. Nothing capacitive joins
``in`` to ``out`` except Ms.

Off shunt switch loaded the reference state
-------------------------------------------

In the same model a 40 um shunt switch in the 0.5 dB bit cost 0.23 dB in the
reference state at 32 GHz. Its off capacitance in series with the large shunt
resistor is a lossy shunt on the line. Fix: the shunt switch of each bit is
sized for its own shunt arm (2.8 um in the 0.5 dB bit, 21 um in the 4 dB bit).

Steps fell at ss_cold
---------------------

Bits first sized at tt, ss_hot and ff_cold alone tracked to 0.01 dB there but
the 4 dB step came out 0.33 dB low at ss_cold. At ss_cold Ron is high (about
1.19 of typical) while rsil is low (about 0.90 of typical, cold), so the
co-movement that the tracking relies on is broken. Mp's Ron was half of the
4 dB shunt arm, and a rising Ron lowers both the attenuation-state loss and,
through Ms, the step.

Fix: the bits were sized again over all four corners, which made both
switches larger so that Ron is a smaller part of each path. The 4 dB step is
now 3.76 dB at ss_cold (``make bits``, runs/bits). The sparams figure at
ss_cold is the largest of the four corners.

Ron moves less than the plan assumed
------------------------------------

The plan took Ron at 1.6 and 0.6 of typical at ss_hot and ff_cold. A
100 um sg13_lv_nmos switch simulates at 6.6 ohm (tt), 9.2 ohm (ss_hot, 1.40)
and 5.3 ohm (ff_cold, 0.80). rsil moves by 1.35 and 0.68, so the resistors
move further than the switches, and each T is made series-heavy only as far
as that difference needs.

ngspice stalls on sp with many ports
------------------------------------

The bits bench first held eight copies of the bits with sixteen ports. The sp
analysis ran for over ten minutes without finishing, where four ports took
0.4 s and eight took 4 s. Fix: the bench holds one copy of each bit (eight
ports) and runs sp once per state.

File names from a control loop
------------------------------

``wrs2p code_$&code.s2p`` fails in ngspice with "no such variable". The
vector must be written in braces, ``code_{$&code}.s2p``, and the sparams
deck pads the code to two digits itself.

xschem returned 10 without a word
---------------------------------

Batch netlisting wrote the bit netlists but exited with status 10. The
symbols declared ``ser`` and ``shu`` as inputs while the schematics used
inout pins, and the PDK variable of this machine's shell names another kit,
so the kit's xschemrc could not source its DRC helpers. Fix: input pins in
the schematics, and ``PDK=ihp-sg13g2`` set in the Makefile.

States bench takes five minutes
-------------------------------

The plan estimated 90 s per corner for the states transient. It takes about
290 s at tt and 310 s at ss_cold, because the integrator holds a step near
0.8 ps at reltol 1e-4 whatever the maximum step. A 0.5 ps maximum step moved
the steps by at most 0.004 dB against 1 ps, so the deck keeps 1 ps. The four
corners run in parallel in CI.
