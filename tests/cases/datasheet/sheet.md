# Sheet

<!-- table demo: written by tcl/datasheet.tcl -->
old table
<!-- end of table demo -->

Text after.
