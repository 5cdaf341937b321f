# For tests/judged.test: no figure not met and no row not judged.

## Figures not met

| block | row | condition | measured | limit | why | issue |
|---|---|---|---|---|---|---|

## Rows not judged

| block | row | verdict | reason | issue |
|---|---|---|---|---|
