# Case datasheet

Hand-written text before.

<!-- begin generated: results -->
stale results
<!-- end generated: results -->

Hand-written text between.

<!-- begin generated: pending -->
stale pending
<!-- end generated: pending -->

<!-- begin generated: plots -->
<!-- end generated: plots -->

Hand-written text after.
