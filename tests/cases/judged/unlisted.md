# For tests/judged.test: the monitor's rows with no model listed for size but out_low (left out: not listed).

## Rows not judged

| block | row | verdict | reason | issue |
|---|---|---|---|---|
| bod | out_high | size | no model in bod::predict | 29 |
| bod | powerup_max | size | no model in bod::predict | 29 |
