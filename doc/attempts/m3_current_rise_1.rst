m3_current_rise, attempt 1: a faster M3 pull-down
=================================================

Doubling M3's gate pull-down to 0.6 mA, so that M3 would conduct before M2 parks, made M3's rise 1.1 ns at tt
against about 1.5 ns before. The step comes from the last 25 mV between VVDD and VDDL, which M2 in deep triode
does not close, and a faster gate only makes M3's conductance pass M2's sooner. The full note is "A faster M3
pull-down made the M3 current step worse" in doc/design_notes.rst.
