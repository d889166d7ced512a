# Sheet

Intro.

<!-- begin generated results -->
old table
<!-- end generated results -->

Tail.
