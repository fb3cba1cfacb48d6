# Test sheet

Text above the table stays.

<!-- specification table, generated: begin -->
old table
<!-- specification table, generated: end -->

Text below the table stays.
