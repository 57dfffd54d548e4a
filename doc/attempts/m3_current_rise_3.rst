m3_current_rise, attempt 3: half the M3 pull-down
=================================================

Halving M3's pull-down limiter (3/1 to 1.5/1) read 2.48 ns at tt, 2.74 ns at ss and 0.48 ns at ff, but moved
M3's takeover past ready at tt and ss, which hands the domain to M2 at its first clock edges. The full note is
"Halving M3's pull-down moved M3's takeover past ready" in doc/design_notes.rst.
