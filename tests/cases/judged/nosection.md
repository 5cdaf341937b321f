# A deliberate test fault for tests/judged.test: no Rows not judged section (its heading misspelt).

## Rows not judge

| block | row | verdict | reason | issue |
|---|---|---|---|---|
| bod | out_low | size | no model in bod::predict | 29 |
