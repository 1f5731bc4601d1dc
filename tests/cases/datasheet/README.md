# Case README

Hand-written text.

<!-- begin generated: results -->
stale results
<!-- end generated: results -->

<!-- begin generated: cpu -->
stale cpu
<!-- end generated: cpu -->
