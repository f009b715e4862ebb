# Page

Text before the tables.

<!-- generated: electrical, by hand -->
stale table
<!-- end generated: electrical -->

Text between the tables.

<!-- generated: timing, by hand -->
<!-- end generated: timing -->

<!-- generated: netlists, by hand -->
<!-- end generated: netlists -->

Text after the tables.
