# Sign-off run

table.md and values.csv are written by `signoff run signoff/rovstep.toml` (in
build/signoff/rovstep/spec/), and core_table.md and core_values.csv by
`signoff run signoff/rovstep_core.toml` (in build/signoff/rovstep_core/spec/),
on the extracted core with each bit's RF ground estimate in. All four files
are copied here unchanged from `bash .ci/run` in a fresh clone of commit
7937b97, which took 27 min 8 s on 8 cores. Both verdicts were SIGNOFF PASS:
rovstep with 17 of 17 rows met and its five planted faults caught, and
rovstep_core with DRC clean, LVS matched, the dc_return row met, the layout
fault caught and rovstep_core.area_um2 = 12627.
