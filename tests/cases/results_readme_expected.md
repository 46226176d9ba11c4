# Small document

Text before the table stays as it is.

<!-- results_table begin: results -->

Written by `scripts/results_table.py` from signoff's values and verdicts of CI on a clean clone of commit 0123abc. A dash marks a corner at which the row is not judged.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Status | Bench, view |
|---|---|---|---|---|---|---|
| Error over 16 Start phases, rms | 12 ps (stretch 6 ps) | 2.01 ps | 6.50 ps | 1.00 ps | met, stretch not met | sweep, extracted ring, digital logic |
| Ratio, 4 fixed-seed mismatch samples | 2.05 to 2.6 | 2.293 to 2.315 | – | – | met | ring, extracted |
| Ratio, the ring alone | 2.05 to 2.6 | 2.310 | 2.212 | 2.439 | met | ring_core, extracted |
| Interval of two conversions, error | +-30 ps at tt | -1.73 ps | – | – | met | macro, extracted ring, transistor logic |
| Supply current | 1.2 mA at tt | 0.413 mA | – | – | not met | macro, extracted ring, transistor logic |
| Logic bench, failed checks / checks made | 0 / at least 1,000 | 0 / 987 | – | – | met | logic, model around the RTL in Icarus |
| Accumulated ring jitter | 5 ps, stretch | 2.87 ps | 3.30 ps | 4.12 ps | stretch met | sweep, extracted ring, digital logic |

<!-- results_table end: results -->

Text after the table stays as it is.
