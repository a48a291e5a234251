# Regulator

Text above the table.

<!-- results table: written by scripts/datasheet.py -->
| Row | Limit |
|---|---|
| old | old |
<!-- end of results table -->

Text below the table.
