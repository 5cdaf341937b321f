# A deliberate test fault for tests/judged.test: an entry names a row bod does not have (out_hi).

## Rows not judged

| block | row | verdict | reason | issue |
|---|---|---|---|---|
| bod | out_low | size | no model in bod::predict | 29 |
| bod | out_hi | size | no model in bod::predict | 29 |
