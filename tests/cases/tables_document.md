# Small document

Text before.

<!-- generated rows tables_mini: ready swing tail settle gain -->
stale line
<!-- end generated -->

Text between.

<!-- generated figures tables_mini wake: code0_gain_mhz_per_v code7_gain_mhz_per_v -->
<!-- end generated -->

Text after.

<!-- generated checks tables_mini: drc faults -->
<!-- end generated -->
