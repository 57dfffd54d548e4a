m3_current_rise, attempt 2: a ramp capacitor on M3's gate
=========================================================

A 60/10 pfet between VDDL and M3's gate slowed the gate in its dead band by 1.9 times and in the takeover band by
only 1.6 times. M3 then took over near ready at tt, and the figure fell from 1.87 to 0.48 ns at tt while it rose
from 1.55 to 2.58 ns at ss. The full note is "A ramp capacitor on M3's gate slowed the dead band as much as the
takeover" in doc/design_notes.rst.
