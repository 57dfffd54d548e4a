m2_current_rise, attempt 4: charge-sharing steps and a sink ramp
================================================================

Three charge-sharing steps into MIM reservoirs on VDDA cross the dead band, and the diode's six sink groups
switch on along a five-stage ramp line. VGND fell from 18.7 to 14.1 mV at tt, but M2 still rises in 2.15 ns at
ss, 2.45 ns at tt and 2.41 ns at ff, because m2_settle leaves under 1 ns from det_en to M2's 10% point and the
steps' share of VDDA cannot follow the dead band from ff to ss. A threshold replica built to stop the steps read
M2 on too late to stop any. The full note is "Charge-sharing steps and a sink ramp in place of the boost" in
doc/design_notes.rst.
