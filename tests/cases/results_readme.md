# Small document

Text before the table stays as it is.

<!-- results_table begin: results -->
| Old | table |
|---|---|
| 1 | 2 |
<!-- results_table end: results -->

Text after the table stays as it is.
