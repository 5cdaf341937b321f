# A deliberate test fault for tests/judged.test: an entry names a verdict that is none of size, bench, signoff (model).

## Rows not judged

| block | row | verdict | reason | issue |
|---|---|---|---|---|
| bod | out_low | size | no model in bod::predict | 29 |
| bod | out_high | model | no model in bod::predict | 29 |
