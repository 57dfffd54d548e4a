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

The drop margin at ss was 11% with the bus metal only estimated
---------------------------------------------------------------

With M3 at 2000 um and 0.35 ohm estimated in each header bus, the drop at ss was 31.9 mV against 36 mV, and the
drawn buses were still to come. M3 is now 2500 um (five 500 um devices), which costs 0.38 uA of sleep current at ff
and 25% more gate charge for its driver. The drawn buses (layout/header.tcl) come to 0.181 ohm a side in metal and
vias at the kit's high-resistance corner, and 0.404 ohm with the diffusion contacts. The core carries the 0.404 ohm
figure, because the row wants the pessimistic one and the pfet model's rdsw need not hold the contacts. The drop at
ss is then 27.96 mV in ``signoff sim signoff/artrise.toml drop --corner ss`` with the header extracted, a margin of
22%. A scratch run with Magic's resistance extraction of the header (parasitics = "rc", bus resistors taken out of
the bench) read 31.7 mV, about 0.6 ohm a side. Magic joins each 20 um device to its network at one point, so part
of that figure is diffusion that the fingers do not see, but the two readings bracket the drop at 28 to 32 mV.

The input pair's length did not survive the drawing
---------------------------------------------------

cmp_hyst's pair was 14/0.375. The kit's generator centres the gate on the 5 nm grid, so the drawn gate is 0.38 um,
and LVS refused the 1.3% difference. The schematic now reads 0.38 um, and the headroom copies in the trip bench
follow it. The trip figures at tt moved in the last digit only.

Extraction slowed the detectors by 0.6 ns
-----------------------------------------

The first drawn cmp_hyst read a MS_START delay of 2.30 ns at tt against 1.60 ns on the schematic. Scratch copies of
the extracted netlist showed that the wiring on oa alone cost 0.45 ns and on mir 0.25 ns. oa now rises straight
from the pair's single drain strip, which took its wiring from 10.2 to 7.2 fF and the delay to 2.16 ns. Most of the
rest is the device strips themselves. The later MS_START edge moves the M1 hand-off at ss the wrong way.
