# Limits files for util.test

Small files in the form of signoff/copadscan.limits.toml, written by hand for copadscan::spec_limit. Each holds one spec row named iv_error with one fault, except where said.

| file | holds |
|---|---|
| inf.toml | max = inf |
| minus_inf.toml | max = -inf |
| nan.toml | max = nan |
| negative.toml | max = -1 |
| zero.toml | max = 0 |
| string.toml | max = "5", a string |
| boolean.toml | max = true |
| array.toml | max = [5] |
| small.toml | max = 1e-9, the smallest kind of max that is taken; no fault |
| no_row.toml | a row named iv_window and none named iv_error |
| two_rows.toml | two rows named iv_error, with max 5 and 4 |
| no_max.toml | a row named iv_error without max |
| not_tables.toml | spec as a string instead of an array of tables |
| garbled.toml | max = 5 %, which is not TOML, on line 4 |
