Design notes
============

Each note records a design failure met while building Artrise, its cause and the fix. Runs named here are
``signoff sim`` runs of the committed benches unless they are called scratch runs.

M3 would not simulate as one device
-----------------------------------

A single pfet_01v8 of 2000 um with nf = 100 stopped ngspice with no model for its size. The kit's continuous
models are binned up to 1 mm of width. M3 is now four 500 um devices of 25 fingers each, which is also how the
array will be drawn.

VVDD started at VDD in the wake bench
-------------------------------------

The operating point charged the floating VVDD to VDDL through the header's leakage, so the first scratch wake
started with the domain already up. A lane that has slept for long sits at VGND, so the lane netlist sets VVDD
with ``.ic`` (0 V, or ``vvdd_start`` for the part-charged rows) and lets it go at the start of the transient.

M1 turned off too fast at tt and too slowly at ss
-------------------------------------------------

The first M1 pull-up was a long pfet (1.5/1). Its current moves by a factor of three over the corners, so the M1
current fell in 2.3 ns at tt (under the 3 ns ramp budget) and in 5 ns at ss, where the slow turn-off carried VVDD
further past MS_START. The pull-up is now an nfet follower (0.42/2) whose current moves by about 15% over the
corners, with a weak pfet keeper that finishes the swing and holds the gate at VDDL.

The follower first fed the gate through a pfet switch. A pfet passing a node below one threshold barely
conducts, so the gate rose at 0.05 V/ns and M1 took 9 ns (tt) to 15 ns (ss) to turn off in a scratch run of the
power path. The switch is now an nfet driven by the complement of the enable.

M1 is still on when VVDD crosses REF2 at ss
-------------------------------------------

At ss, 1.62 V and -40 C, MS_START trips only about 170 mV below REF2. M1 and M2 together raise VVDD at about
0.1 V/ns, so by the end of the detector delay VVDD has already passed REF2, and M1 still carries about 0.29 mA
there (figure ``i1_at_ref2_ua`` of the wake bench). The wake itself completes and every locked row holds, but M2 never
carries the domain alone through the window. The own row m1_off_at_ref2 holds M1 to 50 uA at REF2 and stands in
signoff/pending at ss. The fix lies in starting M1's turn-off lower than REF1 by the rise during the detector
delay and the ramp-off.

REF2 sat too low with the lvt diode's body at VGND
--------------------------------------------------

With its body at VGND, the lvt diode of ref_end sits near 1.3 V above its body, and the body effect pulled REF2
down by 0.15 to 0.2 V (0.97 V at ss). The trip gap at ss then fell below 100 mV. The diode's body is now tied to
its source, which in layout means its own p-well in a deep n-well, and REF2 is 1.36 V (tt), 1.11 V (ss) and
1.60 V (ff).

A faster M3 pull-down made the M3 current step worse
----------------------------------------------------

M3's current rose in about 1.5 ns against the 3 ns budget. Doubling the M3 pull-down to 0.6 mA, so that M3 would
conduct before M2 parks, made it 1.1 ns in a tt run. The step comes from the last 25 mV between VVDD and VDDL,
which M2 in deep triode does not close. A faster gate only makes M3's conductance pass M2's sooner. The pull-down
stays at 0.3 mA and the row stays open.

The MS_START tail fell into triode at ff
----------------------------------------

At ff, 85 C, REF1 drops to about 0.55 V while the lvt pair still needs 0.40 to 0.47 V of Vgs, so the tail node sat
about 0.1 V above VGND. The 4/0.5 tail with a 2 um switch needed more than that, and the trip bench read -36 mV of
headroom. The MS_START tail is now one 3/0.25 finger, whose higher threshold on the shared mirror line gives a lower
Vdsat, with a 6 um switch, and the pair is 14/0.375. The headroom is now positive at tt, ss and ff. At the fs, 85 C
crossing a scratch run still reads -39 mV, and the crossing runs stay listed. A wider output pfet (3/0.18) also
took the MS_START delay at ss from 2.05 to 1.85 ns.

M2's turn-on rang the package
-----------------------------

With M2 at 240/0.5 (about 1 pF of gate), the boost that pulls vbp_nl to 90% within 4 ns needed ten copies of the
diode and its sink, and M2's current then rose in 2.3 to 2.6 ns. That step was the largest single event on VGND
(38.7 mV at tt, 43.2 mV at ff). M2 is now 120/0.25 with a 2/0.25 diode, the same 1:60 ratio, so its gate is about
0.25 pF, and the boost is four copies (100 uA) with a 100 fF kick across the dead band. VGND peak-to-peak fell to
about 24 mV at tt and the VDDA current during a wake to about 90 uA. The plan asked for L of 0.5 um or more for
M2's output resistance. At 0.25 um M2 still carries 1.5 to 1.7 mA over the corners, which the wake rows accept.
The rise is now 3.0 ns at tt but stays under 3 ns at ss and ff, and the M1 pull-up was lengthened to 0.42/1.65 to
keep M1's turn-off at 3 ns at ss, where the faster rail made it 2.9 ns.

MS_END barely tripped at sf, -40 C, 1.98 V
------------------------------------------

oa cannot fall below the tail node of its pair, and the MS_END tail sits about 1.05 V below VDDA at this crossing
(0.93 V). The inverter's 3/0.18 pfet_01v8 switched at 0.905 V there, so in a scratch static sweep the output never
reached half of VDDA, and the trip bench on the extracted detectors at this crossing read 23.6 mV of hysteresis and
3.0 ns of delay for MS_END. The pull-up is now a pfet_01v8_lvt of 2/0.42, which switches 0.44 to 0.9 V below VDDA
over the corners and at 1.08 V at this crossing.

A higher switching point leaves less room for the oa-side load before the trip, so the loads went from 2/0.5 to
3/0.5 (at 2 um they need 0.37 V of Vdsat at fs, 85 C). The pull-up length stays at 0.42 um because at 0.35 um a
schematic trip run read -33 mV of MS_END headroom at fs, 85 C, 1.62 V. The lvt pull-up holds off the full supply in
sleep and leaks there, so the sleep bench at ff reads 0.81 uA instead of 0.38 uA, against the 3 uA row.

The detectors' hysteresis spread from 24 to 53 mV
-------------------------------------------------

At the crossings the trip bench on the extracted detectors gave 23.6 to 52.9 mV of hysteresis against the 30 to 50
mV rows. Apart from the MS_END case above, the hysteresis switch was at fault. Its source sits near the inverter's
switching point, which was only 0.67 V at sf, -40 C, 1.62 V, so the minimum pfet_01v8 barely conducted and cut the
current of the hysteresis copy at slow, cold corners. The switch is now a pfet_01v8_lvt of 1/0.35. A scratch static
sweep with the switch held on or off then gives 24.4 to 25.7 mV at -40 C, 29.5 to 30.6 mV at 27 C and 30.5 to 35.4
mV at 85 C over the five process corners and 1.62 to 1.98 V, which is the pair's n kT/q ln 2 in weak inversion. The
trip bench adds 6 to 15 mV to that, because oa must swing to the switching point while the 1 V/us ramp goes on. The
higher switching point shortens that swing at hot corners.

With these changes the extracted detectors gave 33.1 to 49.7 mV at the crossings, with MS_START at ss, 85 C, 1.98 V
only 0.3 mV inside the upper row. The hysteresis copy was then narrowed from 3 to 2.8 um, which gave 32.1 to 48.4
mV at the crossings. That version made MS_START 0.07 ns slower at tt (2.23 ns against 2.15 ns), and the first 15
seeds of a 20-seed wake at tt read up to 61 uA of M1 current at REF2 against the 50 uA row. The hysteresis switch
went back to the minimum width (lvt 0.42/0.35), which takes 0.16 ns out of the MS_START delay at tt. The trip bench
on the extracted detectors now gives 31.1 to 46.8 mV of hysteresis at the crossings and 33.8 to 41.1 mV at tt, ss
and ff, with MS_START delays of 1.86 ns (ss), 2.06 ns (tt) and 2.26 ns (ff). The MS_START tail at fs, 85 C still
reads -45 mV of headroom, because it is set by the bias. The 20-seed wake at tt now reads 13.9 to 52.6 uA of M1
current at REF2, so one seed still misses the 50 uA row, and the nominal tt figure is 32.6 uA against 34.4 uA
before these changes.
