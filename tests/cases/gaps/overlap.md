# Known gaps (a test's input: tests/gaps.test, overlap-*)

Two gaps of one row whose patterns overlap at 125 C and 1.62 V, as the
committed op amp's gb row had them before issue 42.

## Figures not met

| block | row | condition | measured | limit | why | issue |
|---|---|---|---|---|---|---|
| opamp7t | gb | * 125 * | - | >= 20 MHz (brief 20) | a test's gap: at 125 C | 23 |
| opamp7t | gb | * * 1.62 | - | >= 20 MHz (brief 20) | a test's gap: at 1.62 V | 23 |
