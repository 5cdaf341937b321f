# For tests/judged.test: the op amp's settle listed as not judged by bench and its area as not judged by signoff (planted entries, issue 44); no figure not met.

## Figures not met

| block | row | condition | measured | limit | why | issue |
|---|---|---|---|---|---|---|

## Rows not judged

| block | row | verdict | reason | issue |
|---|---|---|---|---|
| opamp7t | settle | bench | a planted entry: the step bench not run | 44 |
| opamp7t | area | signoff | a planted entry: the layout not measured | 44 |
