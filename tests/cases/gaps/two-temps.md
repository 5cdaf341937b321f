# Known gaps (a test's input: tests/gaps.test, gapconds-cover-planted)

Gaps at 125 C and at -40 C and 1.62 V, as the committed op amp's list
held them before issue 23 (issue 45's: the input range's bottom and the
output's top at 125 C, the input range's top and the rejections at -40 C
and 1.62 V), so that cutting the spec's gapconds to one condition leaves
the others uncovered.

## Figures not met

| block | row | condition | measured | limit | why | issue |
|---|---|---|---|---|---|---|
| opamp7t | icmr_lo | * 125 * | - | <= 0.1 V (brief -) | a test's gap: at 125 C | 23 |
| opamp7t | swing_hi | * 125 1.62 | - | >= 1.55 V (brief -) | a test's gap: at 125 C and 1.62 V | 23 |
| opamp7t | cmrr | * -40 1.62 | - | >= 60 dB (brief 60) | a test's gap: at -40 C and 1.62 V | 23 |
| opamp7t | icmr_hi | * -40 1.62 | - | >= 0.45 V (brief -) | a test's gap: at -40 C and 1.62 V | 23 |

## Tests that fail

| file | test | what fails | issue |
|---|---|---|---|
