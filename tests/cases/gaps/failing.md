# Known gaps (a test's input: tests/gaps.test, gaps-failing-entries)

The 'Tests that fail' section as the committed list held it before issue
23 (the two tests that issue met).

## Figures not met

| block | row | condition | measured | limit | why | issue |
|---|---|---|---|---|---|---|

## Tests that fail

| file | test | what fails | issue |
|---|---|---|---|
| opamp7t.test | size-cc-above-min | the committed spec sized afresh after issue 45: Cc 167 % above the least Cc for the 60 deg limit | 23 |
| opamp7t.test | size-pm-fault | the same design: halving its Cc leaves the phase margin above 60 deg | 23 |
