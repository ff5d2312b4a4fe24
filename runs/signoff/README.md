# Sign-off run

table.md and values.csv are written by `signoff run signoff/rovstep.toml` (in
build/signoff/rovstep/spec/) and copied here unchanged from a run of
`bash .ci/run` on a clean clone, on the schematic. The verdict of that run was
SIGNOFF OPEN, with model_agreement open because the model is not built.
