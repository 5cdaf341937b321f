# A deliberate test fault for tests/judged.test: out_low is listed twice for size.

## Rows not judged

| block | row | verdict | reason | issue |
|---|---|---|---|---|
| bod | out_low | size | no model in bod::predict | 29 |
| bod | out_low | size | no model in bod::predict, again | 29 |
