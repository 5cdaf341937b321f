# For tests/judged.test: the monitor's rows with no model listed for size, and trip_fall, which bod::predict predicts (a stale line), listed too.

## Rows not judged

| block | row | verdict | reason | issue |
|---|---|---|---|---|
| bod | out_low | size | no model in bod::predict | 29 |
| bod | out_high | size | no model in bod::predict | 29 |
| bod | powerup_max | size | no model in bod::predict | 29 |
| bod | trip_fall | size | a planted line: the model predicts it | 44 |
