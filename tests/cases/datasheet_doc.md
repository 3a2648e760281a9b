# Demo datasheet

<!-- datasheet table: begin -->
<!-- datasheet table: end -->

Text after the table.
