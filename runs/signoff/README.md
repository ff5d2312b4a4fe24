# Sign-off runs

Each file is copied unchanged from the spec/ folder of a whole `signoff run`
(build/signoff/NAME/spec/) on 8 cores, run on the files of the commit that
last changed it, before that commit was made. rovstep's four files were made
again when the two long slits in the 1 dB bit's ground were bridged (design
notes, "Slits past TM2.bR in rovstep's grounds"), and core_table.md and
core_values.csv came out the same as before; rovphase's core did not
change then (a layer-by-layer XOR of its GDS shows no difference), so its
four files stand from the run before.

| Files | Run | Verdict |
|---|---|---|
| table.md, values.csv | `signoff run signoff/rovstep.toml -j 7` (spec 881 s, faults 88 s) | SIGNOFF PASS, 30 of 30 rows met, six planted faults caught |
| core_table.md, core_values.csv | `signoff run signoff/rovstep_core.toml -j 2` | SIGNOFF PASS, DRC clean, LVS matched, dc_return met, layout fault caught, rovstep_core.area_um2 = 12627 |
| phase_table.md, phase_values.csv | `signoff run signoff/rovphase.toml -j 6` (9 min 27 s) | SIGNOFF OPEN: every row met but model_agreement and model_rms_phase_err, whose model bench is not built (signoff/pending); three planted faults caught |
| phase_core_table.md, phase_core_values.csv | `signoff run signoff/rovphase_core.toml -j 1` | SIGNOFF PASS, DRC clean, LVS matched, dc_return met, layout fault caught, rovphase_core.area_um2 = 38485 |

All rows are judged on the extracted cores (Magic's extraction, fingers
merged) with the drawn wiring and each bit's RF ground estimate in. CI runs
the same four configurations in `bash .ci/run`.
