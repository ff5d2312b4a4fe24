# Sign-off run

table.md and values.csv are written by `signoff run signoff/rovstep.toml` (in
build/signoff/rovstep/spec/), and core_table.md and core_values.csv by
`signoff run signoff/rovstep_core.toml` (in build/signoff/rovstep_core/spec/),
on the extracted core. table.md and values.csv are copied here unchanged from
`bash .ci/run` in a fresh clone of commit aa75283, whose design is the one
described here; every figure of the rows that existed before equals the
earlier record, and the model rows model_agreement and model_rms_amp_err are
new. Both verdicts were SIGNOFF PASS: rovstep with its four planted faults
caught, and rovstep_core with DRC clean, LVS matched, the layout fault caught
and rovstep_core.area_um2 = 23967. core_values.csv equals that run's.
