# demo

## 2. Results

The table below gives the figures of the last run.

<!-- results table: begin -->
| Row | stale |
<!-- results table: end -->

The corners are tt, slow and fast.
