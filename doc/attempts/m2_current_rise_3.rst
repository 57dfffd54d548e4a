m2_current_rise, attempt 3: a threshold-tracking clamp
======================================================

A 20/0.18 pfet clamp was to stop vbp_nl where M2 starts to conduct, with its gate one diode stack below VDDA.
At ss, 1.62 V, -40 C the stack had no headroom and the clamp stopped vbp_nl at 0.8 to 0.9 V, where M2 is still
off. M2 rose in 1.70 ns at ss and 1.66 ns at tt, and a boost slow enough for 3 ns took m2_settle to 4.78 to
6.29 ns. The full note is "A threshold-tracking clamp could not replace M2's kick at ss" in
doc/design_notes.rst.
