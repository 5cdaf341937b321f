# A deliberate test fault for tests/judged.test: the entry of out_high lacks its verdict cell.

## Rows not judged

| block | row | verdict | reason | issue |
|---|---|---|---|---|
| bod | out_low | size | no model in bod::predict | 29 |
| bod | out_high | no model in bod::predict | 29 |
