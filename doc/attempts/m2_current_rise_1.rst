m2_current_rise, attempt 1: a 240/0.5 M2 with ten boost copies
==============================================================

M2 was 240/0.5, about 1 pF of gate, and ten copies of the diode and its sink pulled vbp_nl to 90% within 4 ns.
M2's current rose in 2.3 to 2.6 ns against 3 ns, and the step was the largest event on VGND (38.7 mV at tt,
43.2 mV at ff). M2 became 120/0.25 with four boost copies and a kick across the dead band. The full note is
"M2's turn-on rang the package" in doc/design_notes.rst.
