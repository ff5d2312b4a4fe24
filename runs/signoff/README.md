# Sign-off run

table.md and values.csv are written by `signoff run signoff/rovstep.toml` (in
build/signoff/rovstep/spec/), and core_table.md and core_values.csv by
`signoff run signoff/rovstep_core.toml` (in build/signoff/rovstep_core/spec/).
They are copied here unchanged from runs in the working tree of the commit
that added them, on the extracted core. The verdicts were SIGNOFF OPEN for
rovstep, with model_agreement open because the model is not built, and
SIGNOFF PASS for rovstep_core (DRC clean, LVS matched, the layout fault
caught, rovstep_core.area_um2 = 23967).
