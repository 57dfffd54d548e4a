m2_current_rise, attempt 2: the 100 fF kick and the four-copy boost
===================================================================

A 100 fF kick moved vbp_nl by a fixed share of VDDA across the dead band, and the boost's 125 uA took M2 from
10% to 90% in 1.9 to 2.2 ns at every corner. The dead band is 0.9 V wide at ss and 0.48 V at ff, so the kick
stopped short at ss and landed inside the conducting band at ff. Slowing the boost pushed m2_settle past 4 ns at
ss. The full note is "M2's kick and boost cannot give a 3 ns rise at both ss and ff" in doc/design_notes.rst.
