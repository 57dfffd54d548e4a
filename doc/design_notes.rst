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

M1 could not be off by REF2 at ss while only MS_START ended it
--------------------------------------------------------------

In the plain wake at ss (run ``signoff sim signoff/artrise.toml wake --corner ss`` before this change), MS_START
rose at 41.4 ns with VVDD at 1.10 V, and VVDD crossed REF2 (1.104 V) 0.1 ns later with M1 still at 286 uA. From REF1
to REF2 the window is 0.17 V wide at ss, and M1 and M2 crossed it in about 2.5 ns, which is no longer than the
MS_START delay itself. No turn-off that waits for MS_START can then reach 50 uA by REF2, and the m1_current_fall row
holds the fall itself to 3 ns or more.

The driver now also ends M1 a fixed time after arm. A 0.42/4 nfet limiter at full gate drive discharges 3/3.5 of
nfet gate, and the inverted node (late) is a second set input of the start latch, beside ms_start. late rises 6.8 ns
after arm at tt, 9.1 ns at ss and 5.9 ns at ff, so M1's turn-off starts with VVDD near 0.7 V at tt and ss, and
together with MS_START at ff. Starting lower on VVDD, M1's current fell in 2.99 ns at ss in a scratch run, so the
follower of the pull-up went from 0.42/1.65 to 0.42/1.8 (3.21 ns). In the plain wake M1 now carries 0.22 uA at REF2
at ss, 0.05 uA at tt and 0.12 uA at ff, and at most 1.4 uA over the 20 mismatch seeds at tt, where it read 8 to 48
uA before. The wake at ss takes 46.6 ns instead of 42.6 ns because M1 adds less charge.

Dummies at the boost gate did not remove M2's step
--------------------------------------------------

m2_settle read 4.18 ns at ss because M2's peak in the window was not its plateau of about 1.39 mA but a 0.1 ns step
to 1.51 mA at 35.9 ns, as bst fell and the boost window closed. The channel charge of the 10 um transmission gate
was the suspect. Half-width shorted dummies on the vbp_nl side, driven by the opposite phase, left the step as it
was (1.509 mA against 1.507 mA, scratch run at ss), so the charge either goes almost all to M2's side or is not the
source. They also slowed the kick when the window opens, vbp_nl stood at 0.96 V instead of 0.88 V 0.5 ns after
det_en, and m2_settle read 4.82 ns. The dummies were taken out.

The boost window now closes 16 to 24 ns after nl_on
---------------------------------------------------

A window lasting as long as nl_on put the step at ready, where M2 carries only a few microamps, and gave 3.56 ns at
ss in a scratch run. But ending the boost's 100 uA at ready rang VGND through the shared return just as VVDD
flattens, and the dip at ff rose from 13.3 mV to 18.7 mV (17.0 mV with the sink ending after the gate, scratch
runs). The window now closes on a timer of its own in the bias, a 0.42/8 nfet limiter discharging 4.5/3.5 of gate,
16 ns after nl_on at ff and 24 ns at ss. By then VVDD's rise has taken M2 well below its early plateau, so the step
no longer sets its peak, and VVDD is still rising fast enough that VGND's ring does not show as a dip (12.8 mV at
ff). m2_settle is 3.49 ns at ss, 2.59 ns at tt and 2.27 ns at ff. The mean VDDA current during the wake went from 90
to 116 uA at tt (200 uA row), and VGND's peak-to-peak at tt from 23.2 to 18.4 mV.

With the step no longer setting the peak, M2's current rises in 1.9 ns at tt and ff and 2.2 ns at ss. The 3.10 ns at
tt and 2.99 ns at ss before this change were read against the step's peak, which put the 90% point late. The
m2_current_rise row stays open, and its cause is in the note below.

M2's kick and boost cannot give a 3 ns rise at both ss and ff
-------------------------------------------------------------

m2_settle and m2_current_rise together leave about 1 ns from det_en to M2's 10% point and ask for 3 ns from there to
90%. In the scratch runs the dead band before M2 conducts is 0.9 V wide at ss and 0.48 V at ff, and the conducting
band from first current to the settled gate is 0.38 V at ss and 0.56 V at ff. The kick moves vbp_nl by a fixed share
of VDDA, and with the boost's first few hundred picoseconds it takes the gate down 0.74 V at ss and 0.8 V at ff. At
ss it stops 0.16 V short of conduction, and at ff it lands 0.3 V inside the conducting band, where M2 reaches 15%
within 0.4 ns. The boost's 125 uA then takes M2 from 10% to 90% in 1.9 to 2.2 ns at every corner. Slowing the boost
delays M2's start at ss past the 4 ns of m2_settle, and a larger kick steps M2 on at ff. What is needed is a
pull-down that crosses the dead band fast and stops at a voltage that tracks M2's threshold, followed by a slower
approach than the boost gives. That was not built.

A ramp capacitor on M3's gate slowed the dead band as much as the takeover
-------------------------------------------------------------------------

M3's current rises as its conductance passes M2's, which is in deep triode with 13 to 17 mV across it. A DC scratch
run of the 2500 um device with 17 mV across it puts that crossing, about 5 mS, at 0.94 V of gate drive at ss, 0.72 V
at tt and 0.52 V at ff. A pfet of 60/10 between VDDL and g3, meant to add capacitance only once its channel forms
there as the M1 ramp capacitor does, slowed the gate in the dead band by 1.9 times and in the takeover band by only
1.6 times (scratch run at ss). M3 then took over near ready at tt, together with M2's park and the domain's first
cycles, and the figure fell from 1.87 to 0.48 ns at tt while it rose from 1.55 to 2.58 ns at ss. The capacitor was
taken out.

The figure i3_rise_ns takes M3's peak over a window that runs 20 ns past ready, where M3 carries the domain's
switching current. With the present drivers (scratch runs), M3's takeover peaks at 336 uA at tt and its current
after ready reaches 289 uA. At ff the current after ready, 353 uA, already exceeds the takeover peak of 336 uA. A
takeover slow enough for 3 ns puts the same 0.3 pC into the decap over a longer time, so its peak falls below the
domain's (247 uA at tt and 177 uA at ss with the capacitor, both after ready), and the figure then times an edge of
the domain's current. A two-speed pull-down that slows just past threshold would also have to finish within the 8 ns
of POST_BOOST before ready, with the takeover point spread over 0.42 V of gate drive across the corners. The row
stays open, since what it needs, a window that ends at ready or a longer POST_BOOST, lies in the bench and the
sequencer.

M1's time limit and the boost window slowed with temperature
-----------------------------------------------------------

Both timers discharged nfet gate capacitance through a long nfet at full gate drive, whose current falls with
temperature as well as with process and supply. A scratch deck of the driver and the bias alone put M1's time
limit (late after arm) at 10.8 ns at ss, 85 C and 4.1 ns at ff, -40 C, and the boost window's close at 29.3 ns
and 10.8 ns after nl_on at the same two corners. The plain corners sit between them, because ss is cold and ff is
hot.

At ss, 85 C the late limit left M1 at 56.9 uA when VVDD crossed REF2 (``signoff sim signoff/artrise.toml wake
--corner ss --at temp=85 --at t_sleep=1 --at t_reset=1 --at vvdd_start=0 --samples 0``, before this change). M1's
follower turns it off slowly there, in 6.7 ns, so the turn-off has to start about 7 ns before REF2. At ff, -40 C
the window closed 10.8 ns after nl_on while M2 still sat on its plateau of about 1.45 mA, and the step that the
closing gives (vbp_nl down by 24 mV for about 0.1 ns) set M2's peak. m2_settle read 4.27 ns there. The early limit
at ff, -40 C also cut M1 off while its current was still rising steeply, and its rise read 2.45 ns.

Both timers now discharge through a poly resistor (sky130_fd_pr__res_xhigh_po, 0.35 um wide) behind a 1 um
switch. The limit's resistor is 7.5 um long and the window's 20 um. In the limit, the first inverter trips near
the nfet threshold (0.42 um pfet, 1 um nfet) and two inverters square its slow edge. At ss the higher threshold
ends the wait sooner, which offsets part of the resistor's high corner. In the same scratch deck the limit now
comes 8.1 ns after arm at ss, 85 C, 9.8 ns at ss, 5.4 ns at ff, -40 C, 5.2 ns at ff and 6.6 ns at tt. The window
closes 18.1 ns after nl_on at ff, -40 C, 24.2 ns at ss, 85 C, 16.1 ns at ff, 31.6 ns at ss and 21.1 ns at tt.

The kit's model describes the body of the resistor as an expression of its terminal voltages, and the scratch deck
read the same current through it at -40 C and at 85 C, so ngspice applies none of the model card's temperature
coefficient. The card's tc1 of -2.5e-3 per kelvin would make both timers about 15% faster at 85 C and 17% slower
at -40 C on silicon. That favours the two crossings above, but it would move the limit at ss from 9.8 to about
11.5 ns and the window at ff from 16.1 to about 13.9 ns, which these runs do not cover.

With these timers, i1_at_ref2 at ss, 85 C is 6.60 uA and m2_settle at ff, -40 C is 2.58 ns. M1's rise at ff,
-40 C went from 2.45 to 2.90 ns and its fall from 2.80 to 2.83 ns (runs as above, before the ramp
capacitor below). The mean VDDA current during the wake rose from 100 to 117 uA at ff, -40 C and from 120 to
136 uA at ss, because the boost's 100 uA now runs longer there. The bias_current row, judged at tt, reads 118 uA
against 200 uA.

M1's gate ramped too fast at ff, -40 C
--------------------------------------

The ramp capacitor on g1 only counts in M1's conducting band, where both of M1's edges are timed, so it slows the
rise and the fall in about equal measure. It went from 4/3.5 to 5/3.5. At ff, -40 C M1's current now rises in
3.15 ns and falls in 3.36 ns. The slower fall costs margin at ss, 85 C, where M1 now carries 8.95 uA at REF2 and
falls in 7.30 ns, and at ss, where it carries 0.75 uA.

With both changes every wake row but m2_current_rise and m3_current_rise is met at tt, ss and ff and at ss, 85 C
and ff, -40 C (``signoff sim signoff/artrise.toml wake --corner tt`` and the same at ss and ff, with ``--at
t_sleep=1 --at t_reset=1 --at vvdd_start=0 --samples 0``, which also run the two crossings). The wake at tt takes
46.5 ns instead of 42.5 ns, one clock period more, while ss and ff are unchanged. At ff, -40 C i2_rise_ns fell
from 3.47 to 1.79 ns, because the closing step no longer sets M2's peak. It now reads like the other corners,
and the m2_current_rise row stays open as before.

M1 fell too fast at sf, -40 C and 1.62 V
----------------------------------------

With the resistor timers and the wider ramp capacitor, the crossing runs (``signoff sim
build/crossings/crossings.toml wake --corner NAME --samples 0 --at t_sleep=1 --at t_reset=1 --at vvdd_start=0``)
met all but one of the rows that they had missed. At fs, 85 C and 1.62 V M1 carried 28.4 uA at REF2 (83.5 uA in
``make crossings`` before). At sf, -40 C and 1.98 V m2_settle read 3.07 ns (12.7 ns), M1's rise 3.71 ns (2.76 ns)
and its fall 3.04 ns. At sf, -40 C and 1.62 V m2_settle read 3.57 ns (5.14 ns), but M1's current fell in 2.80 ns.

There the slow nfet pull-down had taken M1 only to 297 uA when its time limit ended it, so the gate had little way
to go before M1 was off. The follower's limiter went from 0.42/1.8 to 0.42/2. M1's fall at sf, -40 C and 1.62 V
is now 3.04 ns, and M1 carries 30.6 uA at REF2 at fs, 85 C and 1.62 V, 10.7 uA at ss, 85 C and 1.37 uA at ss.

With the longer follower, the wakes at tt, ss and ff (runs as in the note above, which also cover ss, 85 C and
ff, -40 C) still meet every wake row but m2_current_rise and m3_current_rise. M1's fall at ff, -40 C is 3.56 ns
and its rise 3.15 ns, and m2_settle there is 2.58 ns.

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

The timers' poly resistor had no temperature coefficient in simulation
-----------------------------------------------------------------------

M1's time limit and the boost window first discharged through xhigh_po. The kit models that resistor's body as a
function of its own voltages, and ngspice then drops the model card's temperature coefficient (about -2.5e-3 per
kelvin): a scratch deck read 147.3 kohm at -40, 27 and 85 C alike. On silicon the limit at ss would have come about
1.7 ns later than simulated. Both timers now use high_po (0.35 um wide, 54.5 um and 147 um for the same 55 and
147 kohm at 27 C), whose coefficient ngspice keeps (+0.5e-3 per kelvin, 146 to 155 kohm from -40 to 85 C).

The upper hysteresis bound read the smaller detector
----------------------------------------------------

The trip bench printed one hysteresis figure, the smaller of the two detectors, and both the lower and the upper
bound read it. The larger one (up to 52.9 mV at fs, 85 C before the detector mends) could then never fail the
50 mV bound. The bench now also prints hysteresis_max_mv, and hysteresis_high reads it.

A threshold-tracking clamp could not replace M2's kick at ss
-------------------------------------------------------------

The third attempt at m2_current_rise replaced the 100 fF kick with a clamp meant to cross the dead band fast and
stop where M2 starts to conduct at every corner. A 20/0.18 pfet pulled vbp_nl down into an nfet switch on nl_on,
with its gate on vgc, the bottom of a stack of two diode-connected pfets from VDDA on a small mirror current. The
clamp stops when vbp_nl sits one pfet Vsg above vgc, two below VDDA. At ss, 1.62 V and -40 C two Vsg come to about
1.9 V, more than VDDA, so the stack never conducted, vgc sat near VGND and the clamp stopped vbp_nl at 0.8 to 0.9 V,
where M2 at ss is still off. With the four boost copies M2's current rose in 1.70 ns at ss and 1.66 ns at tt, with
m2_settle at 3.53 and 2.37 ns (scratch copies of the tree, ``signoff sim`` wake at ss and tt with every block
else as on main). With the boost cut to two copies the rise at ss was 2.47 ns and m2_settle 4.78 ns, and with one
copy 3.37 ns and 6.29 ns. A narrower stack on twice the current changed neither figure by more than 0.05 ns,
because the stop is set by the missing headroom. A clamp that tracks M2's threshold needs a level shift of one Vsg
below VDDA minus one more, which a 1.62 V supply cannot give at -40 C, and the rows m2_settle (4 ns) and
m2_current_rise (3 ns) together leave a window of under 0.5 ns for the time from det_en to M2's 10% point. The clamp
was not kept, and the row stays open with three recorded attempts.

Halving M3's pull-down moved M3's takeover past ready
-----------------------------------------------------

The third attempt at m3_current_rise halved the M3 pull-down limiter (3/1 to 1.5/1), so that g3 crosses the takeover
band at half the slew. The wake then read i3_rise_ns of 2.48 ns at tt, 2.74 ns at ss and 0.48 ns at ff (scratch copy
of the tree, ``signoff sim`` wake at each corner, every other block as on main). M3 now takes over only after ready at
tt and ss (its current stays under 10 uA until 3 ns after ready at tt), so the figure times the edge of the domain's
own switching current through M3, whose peak (131 uA at tt, 172 uA at ss) is set by the domain. At ff the
takeover falls just after ready and its 0.23 mA peak rises in under 0.5 ns. VGND and VDDL peak-to-peak did not move
by more than 0.4 mV, and the VVDD dip fell from 6.0 to 3.1 mV at tt. The limiter stays at 3/1, because a takeover
after ready hands the domain to M2 at its first clock edges, and the row stays open with three recorded attempts.

The sequencer missed 250 MHz at the slow corner
-----------------------------------------------

The first sequencer counted each step in a 4-bit binary count. Through the stock flow (``bash flow/run.sh`` on that
RTL with the committed flow files, a scratch run), it routed cleanly and met hold at both corners and setup at the
fast one, but missed setup at the slow corner by 0.176 ns (ss Liberty at 1.60 V and -40 C, 5% derate). The worst
path ran from the count through its compare and the next-state decode into arm's register, and at that corner a
single or3b_1 took 1.07 ns and the register's clock-to-output 1.0 ns. The flow's repair could not close it. In
scratch runs with the same clock and wake constraints, sizing free of the platform's cell footprints, a setup
margin of 0.3 ns and synthesis against the slow Liberty all stayed between -0.17 and -0.24 ns.

The count is now one-hot, with bit n set while n cycles remain. Every test of the count reads one bit and the
decrement is a shift, so the compare and the borrow chain leave the path, at the cost of nine more registers. The
sequencer does exactly what it did before: the self-checking testbench and the reset test pass unchanged
(failures = 0, unknown_outputs = 0). The flow then meets setup at the slow corner by 0.163 ns (doc/flow.rst).

The model's first VGND event is the bias, not M2
------------------------------------------------

A first model that drew the bias current as a step at det_en read 17.6 mV of VGND at tt against 18.8 mV on the
extracted transistors, but for the wrong reason. Its peak came late, from M3, while the transistors' peak
(15 mV at 22.8 ns) comes from the references' start pulse: about 450 uA from VDDA for half a nanosecond as
det_en rises. M2's current, which the model followed within a few percent, rises after it. The bias part
now carries that pulse, its delay after det_en, the boost window and the settled current. The pulse is
fitted in the drivers bench, where M2's gate loads vbp_nl. Fitted in the detector bench with vbp_nl unloaded,
it carried twice the charge and the model read 28 mV at tt.

Two numerical traps in the Verilog-A parts
------------------------------------------

A gate drive whose state held the gate level itself did not reach an operating point: from the first guess
of 0 V the tanh of its rate saturates, and Newton jumped by hundreds of volts. The state is now the offset
from the goal, which is zero at the operating point. The domain's clocked charge first used the magnitude
of ddt of the clock, which OpenVAF turns into an implicit equation. At ff the time step then collapsed at a
clock edge at 50 ns. The edge rate is now taken from a lagged copy of the clock without ddt. OpenVAF also
reserves domain, timer and slew as keywords, so the parts avoid those names.

What the model sweeps show
--------------------------

``make sweeps`` (doc/sweeps.rst) keeps VGND and VDDL inside their limits over the supply and temperature
ranges, the package inductance within 30% and the neighbour from 5 to 20 mA. Two points miss. With no
neighbour the model's VGND rings at 164 mV peak-to-peak before the wake even starts: the clock's input
charge excites the package tank near its 763 MHz resonance at the clock's third harmonic, and only the
neighbour's resistor damps it. From 40 ns on, with VVDD near VDD and the header putting the 20 pF of
decoupling across the rails, the ring falls to 18 mV. This is a model record and was not run on the
transistors. With 40 pF of decoupling the wake takes 62.4 ns, over the 60 ns row, because M2 charges twice
the capacitance at about the same current, so ready comes five clock periods later than with 20 pF. The wake times step in clock periods (4 ns), which is why they read
42.4 ns across the supply and temperature sweeps.

The model rang the package with no neighbour current
----------------------------------------------------

The first ``make sweeps`` read 222.6 mV of VGND peak-to-peak with the neighbour at 0 mA, against 20.9 mV at
10 mA. One transistor wake at tt with the neighbour resistor at 1e12 ohm (a scratch copy of the lane, otherwise
the wake bench) read 30.7 mV of VGND and 36.6 mV of VDDL, and only 3.8 mV of VGND before the wake edge, where
the model already read 164 mV. Without the neighbour's 180 ohm the package tank (8.18 nH with the die's
5.32 pF, about 760 MHz) is damped only by its 0.217 ohm, and the model's gate drives slewed after the top
rail at their fitted rate instead of following it. Each swing of the ringing rail then left M1, M2 and M3
with some Vsg, and the current they drew fed the ringing. The gate drives now follow the top rail at once
and leave it only when their control input changes. The model then reads 42.1 mV at 0 mA and the
same 21.4 mV at 10 mA as the model bench. The agreement at ss fell from 19.7% to 24.6% against the 25% row,
because part of the model's VGND at ss had come from the same pumping.

A linear bias response did not close the model's gap at ss
---------------------------------------------------------

The model's bias part draws a start pulse and then a flat current, while the transistors' VDDA current dips
from 261 to 102 uA and bumps back to 195 uA in the first 3 ns at ss, which swings VGND by 18 mV there. A bias
part that drew fitted linear responses to the det_en and nl_on edges (chains of first-order lags with residues
from numpy least squares on the drivers bench's VDDA current, and the enables loaded with the charge that the
bias's switches draw) brought the VGND error at ss from 24.6% to 11.3%, but took tt from 13.8% to 37.1% and ff
from 6.4% to 21.2% (model bench at each corner, scratch branch). At tt the fit missed the dip by 20 uA and the
bump ended in a 40 uA drop within 0.25 ns that no linear chain followed, so the model's VGND swung from -8.0 to
+17.7 mV. The start pulse stays.

The model counted the pin buffers' delay twice
----------------------------------------------

The gate drives' lags were read in the drivers bench from the sequencer's pins ahead of the pin buffers
(s_arm, s_nl, s_post), while the model's ramps start from the buffered nets, behind buffers of their own. The
buffers' 195 ps (tt) to 330 ps (ss) of delay was counted twice. With the lags read from the buffered nets the
model's VGND error went to 21.1% at tt, 27.4% at ss and 13.6% at ff (model bench at each corner), because at
ss M2 now turned on before the bias's start transient had ended, which the start pulse of the bias part did not
follow. The bias part now draws the start transient as the drivers bench shows it, the sum of sixteen Gaussians
0.25 ns apart whose amplitudes come from linear least squares, and the error is 23.0% at tt, 24.5% at ss and
11.2% at ff. With this model ``make sweeps`` reads 52.5 mV of VGND at 0 mA of neighbour current, against 30.7 mV on the
transistors.

No part of the model loads its control input, while on the transistors the bias's switches load det_en and
nl_on and slow their edges. Loading the bias part's two enables with the charge that they draw in the drivers
bench (21 fF and 15 fF at ss) aligned the model's bias wake with the transistors' to within 0.05 ns at tt and
read 25.6% at tt, 10.2% at ss and 16.8% at ff. With that load alone M2 then turned on about 0.4 ns ahead of the
transistors at tt, so the loads are left out until every part loads its inputs, and the agreement at tt and ss
stays within 2% of the 25% row.

The drawn driver ends M1 later than its schematic
-------------------------------------------------

In a scratch bench of the segment driver alone (arm rising through a buf_1, 1 pF on g1 and 5 pF on g3, late
read at 0.8 V), late rose 6.58, 9.30 and 5.52 ns after arm on the schematic at tt, ss and ff, and 7.45, 10.71
and 6.15 ns on the netlist extracted from layout/seg_driver.tcl. The devices extract as drawn: the extracted
netlist without its wiring capacitances reads 6.58 and 9.30 ns at tt and ss. The wiring on tn, 4.9 fF, counts
most, because the ramp capacitor's gate capacitance falls as tn nears the nfet threshold, and 4.9 fF added to
the schematic alone gives 6.94 and 9.80 ns. The loads on ta, tb and arm make up the rest. The time limit was
left as drawn. Once the lane's benches run the drawn driver, the M1 current at REF2 at ss shows whether M1 is
still off by REF2.

Magic extracts the discharge resistor as sky130_fd_pr__res_high_po_0p35. The kit's combined models, which signoff
loads, define that as res_high_po with w = 0.35, so it simulates as the schematic's device. The older
libs.tech/ngspice/sky130.lib.spice carries its own fit of the 0.35 um resistor, about 13% higher from -40 C to
85 C, so the extracted netlist gives a different time limit if it is simulated outside signoff with that library.

With the drawn driver in the lane (``signoff sim`` wake at 2ab0037 with the segment driver's layout key), the M1
current at REF2 reads 2.6 uA at tt, 9.2 uA at ss, 3.2 uA at ff and 27.3 uA at ss, 85 C, against 50 uA. M1 is
still off by REF2 at every corner of the configuration.

M3's rise read the domain's edges after ready
---------------------------------------------

The figure i3_rise_ns took M3's peak over a window that ran 20 ns past ready, where M3 carries the domain's
switching current, so at ff it timed the domain's edges (0.44 ns at fs, 85 C). It now reads M3's current from
post_on until ready, its takeover of the last millivolts from M2. On the same circuit the takeover rises in
1.75 ns at tt, 1.68 ns at ss and 1.71 ns at ff (``signoff sim`` wake at each corner, drawn driver), a pulse of
about 0.3 mA that puts the 0.3 pC of the last 15 mV on the decap. The figure did not move with the window, so the
three earlier attempts stand as they were recorded, and m3_current_rise carries them as out of reach.

The MS_START tail at fs, 85 C
-----------------------------

At fs, 85 C, 1.62 V REF1 sits near 0.55 V at the trip, the lvt pair takes 0.50 V of Vgs at 7 uA a side, and the
tail node is left at about 74 mV. The 3/0.25 tail on the iref line needs 118 mV there, because the line's gate
voltage is 0.78 V and a copy's Vdsat is that voltage less the copy's own threshold, whatever its width. The trip
bench read -45 mV of headroom at 1.62 V and -37 mV at 1.98 V, and the bias settled in 3.15 and 3.33 ns. Three
attempts followed. The figures come from ``signoff sim`` of the trip bench at tt, ss and ff, and at crossings
written into build/x.toml as scripts/crossings.py writes them.

The first attempt gave the tail its own line. A 1/0.5 pfet copy of the REF1 source line fed 5 uA into a 6/0.25
diode in weak inversion, the tail was an 18/0.25 copy of it, and the line rested on the iref line in sleep. The
copy's Vdsat fell to 70 mV and the headroom at fs, 85 C, 1.62 V rose to +10.6 mV, 55.6 mV more than before. The
trip gap at ss held at 169.0 mV and the smaller hysteresis at 33.8 mV, but the bias settled in 3.39 ns at ss
against 3 ns. The diode pulled its line 56 mV below its final value before the REF1 source line, which starts from
VDDA, delivered any current, and the line then took over a nanosecond to recover. A line in weak inversion moves
its copy's current by 5% for about 1.4 mV at -40 C, so every disturbance of it shows in the settling figure. It was
not kept.

The second attempt fed the same kind of line from VDDA through a high_po resistor switched by det_en, so that its
current flows from the first instant. These were transients of the trip bench's circuit to 60 ns outside signoff,
not trip runs. The line now reached its level within 0.5 ns, but the tail node's rise behind REF1 coupled through
the wide copy's drain overlap and lifted the line by about 9 mV, and the copy in weak inversion at L = 0.25
followed REF1's start overshoot through its drain voltage. Over diode and copy sizes from 2/6 to 12/18 um, at L =
0.25, 0.35, 0.5 and 1 um, with line currents of 5 to 10 uA and up to 200 fF on the line, the tail settled in 3.1 to
7.6 ns at ss. A wider diode lowered Vdsat but slowed the line, and a longer one raised Vdsat. It was not kept.

The third attempt keeps the tail on the iref line and shortens the copy to L = 0.18, whose threshold is about 55 mV
above the 0.5 um unit's at fs, 85 C, so its Vdsat falls to about 100 mV. At 3/0.18 the headroom reads -28.4 mV at
fs, 85 C, 1.62 V and -20.0 mV at 1.98 V, 16.5 mV more than before. The bias settles in 3.14 and 2.99 ns there, and
in 1.73, 2.48 and 2.49 ns at tt, ss and ff (2.92 ns at ff before). The trip gap is 169.8 mV at ss, the hysteresis
stays at 33.8 to 46.1 mV, and the headroom is 24.7 mV at ff and 134.9 mV at tt. A 2/0.18 copy, about 11 uA, gives
-11.5 and -2.2 mV at fs, 85 C, but it slows the settling there to 3.23 and 4.11 ns, and the smaller tail current
takes the MS_START hysteresis to 49.4 mV at ss, 85 C, 1.98 V against the 50 mV row. At sf, -40 C the trip gap reads
196.1 mV at 1.62 V and 548.5 mV at 1.98 V, as before. Over 20 mismatch seeds at ss the smallest trip gap is 137.7
mV (138.7 mV before), and the enable bench at ss reads no false edges. The 3/0.18 copy is kept. About 33 mV of the
50 mV still missing at fs, 85 C would need the own line of the first attempt with a start-up that holds the line
within a millivolt or two, or a wider pair, which changes both detectors and their layout.

The smallest hysteresis missed 30 mV over mismatch
--------------------------------------------------

Over 20 mismatch seeds at ss the trip bench read MS_END's hysteresis as low as 29.9 mV (``signoff sim`` trip at ss
with 20 samples, at 7b7c177), against the 30 mV of hysteresis_low, whose 33.8 mV at the nominal point had hidden
the spread of about 2 mV sigma. The hysteresis copy xhm in cmp_hyst went from 2.8 to 3.1 um, drawn and
extracted. The smallest hysteresis over the same seeds is now 31.2 mV, and the nominal figures read 35.1 mV at ss
and 44.5 mV (the larger of the two detectors) at ff. At the ss, 1.98 V, 85 C crossing the larger hysteresis is
48.1 mV against the 50 mV of hysteresis_high. A copy of 2.9 um gave only 30.4 mV over the seeds.

The smallest hysteresis missed 30 mV again once the bias grew
--------------------------------------------------------------

With the revised bias (the M2 gate group's sinks and the 15 uA REF1 source line on the iref line) the
same 20 seeds at ss read the smallest hysteresis at 29.73 mV at sample 16 (CI run of 4dfbc34), against the 30
mV of hysteresis_low_mismatch. A 3.4 um copy xhm lifted it to 30.65 mV, but took the larger hysteresis at
the ss, 85 C, 1.98 V crossing to 50.05 mV against the 50 mV of hysteresis_high (``make crossings``). The
copy is now 3.3 um, drawn and extracted: 30.35 mV over the seeds at ss and 49.41 mV at that crossing
(``signoff sim`` trip, uncommitted on 4dfbc34). Drawn 0.3 um taller than the loads, the copy's diffusion came
within 0.27 um of the VDDA rail's tap, which DRC caught; the rail now clears the taller device. Both rows hold by under 0.5 mV. The window between them is
narrow because the hysteresis grows with temperature and supply (35.9 mV at ss nominal, 49.4 mV at ss, 85
C, 1.98 V) and its mismatch spread is about 2 mV sigma; a hysteresis that follows kT/q less would widen it,
and that is open.

Charge-sharing steps and a sink ramp in place of the boost
-----------------------------------------------------------

With the kick and the boost window, VGND's 18.7 mV at tt came from three steps of the lane's current: the bias's
start at det_en, M2's turn-on and the window's close. The fourth attempt at m2_current_rise removes the kick, the
boost, the window and its resistor. At nl_on M2's gate is pulled across its dead band by three charge-sharing steps
into MIM reservoirs on VDDA (40, 25 and 25 fF, at nl_on and about 0.3 and 0.6 ns later), so the dead band's charge
stays between VDDA and M2's source. The diode (five 2/0.25 fingers, 125 uA for M2's 1.5 mA) then takes its sinks one
group after another from a five-stage ramp line, and the same line retires them in order after nl_on falls. In
``signoff sim`` wake runs at b1073f2 (bias as schematic, the other blocks drawn) VGND reads 15.0, 15.5 and 20.7 mV
at tt, ss and ff, against 18.7, 23.6 and 25.7 mV on f0423bb, and the lane's current slope 0.85, 0.81 and 1.16
mA/ns against 1.46, 0.98 and 1.52. m2_settle is 3.23, 3.74 and 3.04 ns (3.12 ns at ff, -40 C), and M2 still
rises in 2.13 to 2.47 ns.

The plan stopped the pull on a threshold replica. The first cut gated the second and third steps with a 24/0.25
pfet copy of M2's finger against a 1 uA sink. At ff the replica's node reached its trip point only when M2 already
carried 240 uA, 0.3 ns after the third step had landed, because a replica near threshold charges its own drain
with a few uA. It never stopped a step at any corner, its series switches slowed the steps, and m2_settle at ss
read 4.13 ns. It was removed, which alone took m2_settle at ss from 3.93 to 3.86 ns.

Fixed steps take a fixed share of VDDA, but the dead band is 0.65 V of 1.98 V at ff and 1.07 V of 1.62 V at ss.
Steps sized to stay inside the band at ff leave the gate about 0.25 V short of conduction at ss. Larger second and
third reservoirs (4.2 um sides) gave 4.06 ns at ss, a fourth step 4.02 ns with VGND at 22.0 mV at ff, and a fifth
3.94 ns with 23.0 mV at ff. The sink group on nl_on itself crosses the rest instead: at 40 uA (eight unit fingers)
m2_settle at ss is 3.74 ns, for 2.3 mV more VGND at ff than at 30 uA. A slower enable for the detector tails, meant
to spread the bias's own start, took VGND at tt to 13.6 mV but m2_settle at ss to 4.04 ns, and was not kept.

m2_settle (4 ns from det_en to 90%) and m2_current_rise (3 ns from 10% to 90%) still leave under 1 ns from det_en
to M2's 10% point, which at ss covers the bias start, the three steps and the last 0.25 V of dead band. The row
stays open with four recorded attempts.

The bias settled too slowly once it was drawn
---------------------------------------------

With the bias extracted, the trip bench read bias_settle at 3.87, 5.55 and 3.19 ns at tt, ss and ff against 3 ns
(``signoff sim`` trip with the drawn bias at 23816ad), and the old drawing gave much the same. The figures below
come from that run's decks with the extracted bias kept and single nets' capacitors or single devices changed,
and then from ``signoff sim`` trip and wake runs of each kept change.

The reference start pulse was timed by a 0.42/2 pfet charging e1, a node of a few fF, and the 0.42/4 reset nfet's
channel kicked e1 to -0.8 V when det_en rose. The drawn wiring lengthened the pulse at ss from 2.9 ns on the
schematic to 5.1 ns. Removing the extracted capacitors of e1 alone took the figure at ss to 4.3 ns. The last
branch to settle is the MS_START tail, whose 3/0.18 copy follows REF1 through its drain, so about 15 mV of REF1
error costs 5% of tail current. The figure is good only where the pulse ends near its best length at each corner
(about 2.4 ns at ss, 1.7 ns at tt and 1.3 ns at ff), and a pulse that stops short or one that overshoots REF1
each adds a nanosecond or more.

The first fix timed the pulse by three unit fingers of the iref line discharging a 3x3 um MIM. Drawn, it read
3.05, 4.50 and 2.81 ns (``signoff sim`` trip at 7036a27). Its length grows with VDDA, which is the wrong way round
for the raw pull-up's strength, and the REF1 source line was now the slowest branch. vp1 starts at VDDA and must
fall past a pfet threshold on 5 uA before xr1o conducts, 4 ns at ss with 3.5 fF of wiring on it. Doubling the
REF1 branch with a twice-wide ref_start diode, an nfet follower that stops REF1 on a replica stack (no headroom at
ss, 1.62 V, -40 C), and a dummy that cancels the iref line's 3 mV kick at det_en (which made ss worse, because
the kick was offsetting REF1's shortfall) all left at least one corner above 3 ns.

The kept fix runs the REF1 source line at 15 uA into a 3:1 diode, times the pulse by a 0.42/1.4 nfet on det_en
discharging a 4x4 um MIM, so that its length follows nfet strength as the pull-up's does (1.5, 2.2 and 1.1 ns at
tt, ss and ff on the schematic), and shortens the REF1 pull-up to 0.42/0.8. Over nfet lengths of 1.25 to 1.6 um
and pull-up lengths of 0.8 to 0.85 um the extracted decks stay between 2.62 and 2.71 ns at ss, and with 10 fF
added on ep the schematic decks stay under 2.1 ns at every corner. On the schematic bias the trip bench reads 1.40, 2.01 and 2.27 ns, and the
mean VDDA current at tt rises from 165 to 175 uA (``signoff sim`` trip and wake at 67382c1).

The drawn M2 gate group slowed M2's turn-on
-------------------------------------------

With the drawn bias in the whole circuit (``make wake-corners`` at 4673a22 with the bias's layout key in
signoff/artrise.toml) M2 settled in 4.43, 6.39 and 3.55 ns at tt, ss and ff against 4 ns, and VGND read 21.2,
12.8 and 26.2 mV. On the schematic bias the same runs give 3.20, 3.74 and 3.00 ns. The ramp line's taps and inner
nodes carry 6 to 11 fF of wiring against a few fF of gates, so each stage took about 1.2 ns at ss instead of 0.55
ns, and nl_on reached the bias 0.55 ns later under 32 fF of wiring. Each sink group's drain spans its fingers
across the mirror row, 32 fF that sits at VGND until its switch closes and then pulls vbp_nl down, so M2 peaked at
1.9 mA at tt and 2.4 mA at ff. Removing the extracted capacitors of the inner nodes alone took m2_settle at ss to
3.85 ns, and of the taps alone to 3.99 ns.

These figures come from the wake decks of that run, cut to 40 ns, with devices of the extracted bias changed.
Twice the starve current, 0.42/2 retiring pfets and twice-wide tap inverters gave 2.84, 4.27 and 2.16 ns. A local
nl_on buffer added to that gave 2.66, 3.88 and 2.03 ns, with VGND at 25.6, 14.4 and 27.7 mV. Cutting the sink and
starve drains' wiring to 15% as well, as sink groups drawn beside their switches would, gave 3.19, 4.19 and 2.44 ns.
None of these held m2_settle at ss with margin and VGND at or below the schematic's.

Probes on the extracted bias at ss, -40 C (the same wake decks, cut to 60 ns) found four causes. nl_on reaches
some 30 gates across the group, about 60 fF with its wiring, and the sequencer's pin buffer took 2 ns to edge
it, so every switch on nl_on closed late. The starve devices were unit fingers in the mirror row, so each
stage's drain v and the step timing's dv and dw carried 20 to 30 fF of track. Each tap also drove the next
stage's 0.42/4 pull-up, 15 fF of gate. And da and db, the step timing, came 1.4 and 3.1 ns after det_en
against 0.5 and 0.8 ns on the schematic. In deck edits of that run a local nl_on buffer took m2_settle at ss
from 6.43 to 6.23 ns, the starve devices moved beside their stages to 5.83 ns, twice their current to 4.48
ns, the pull-ups' gates on VGND to 3.79 ns and twice-wide tap and step inverters to 3.54 ns.

These were drawn in commit 9c9f1e4, whose bias the commit after it set back: nl_on drives one small inverter and a 4/2 um inverter
drives the group's copy nlx; each ramp stage has a 6/0.5 starve nfet in two fingers beside it (30 uA) and its
0.42/4 pull-up's gate on a VGND track; the tap inverters and da's and db's are twice logic size; the step
timing's starve nfets are 10/0.5 (50 uA), because at 25 uA db came 1.2 ns after det_en at tt and its step
landed on M2's rising current. The mirror row lost its 19 starve fingers. Its first drawing moved iref to track
14 of the channel; the mirror row's gate wires then rose across det_en's and the tails' tracks, det_en's edge
kicked iref up by 6 mV, and the trip bench read bias_settle at 7.17, 4.34 and 9.29 ns at tt, ss and ff. With
iref back on the lowest track bias_settle reads 2.32, 2.50 and 2.18 ns, and DRC and LVS pass.

``signoff run signoff/artrise.toml`` at 9c9f1e4, with the bias's layout key in place, met m2_settle (2.29, 3.45
and 1.80 ns at tt, ss and ff) and read VGND at 21.5, 14.4 and 25.3 mV, but missed five rows that the schematic
bias meets: model_agreement (31.6 to 37.3%, the model's VGND about a third high, its M2 ramp fitted to the
old shape); m1_off_at_ref2_mismatch (65.1 uA at tt, sample 9, because M2 now peaks near 1.9 mA at tt and VVDD
reaches REF2 sooner); sleep_in_step_woke and reset_in_step_woke at ff, 60 ns (the wake is 4 ns faster at ff, so
60 ns falls after ready); m1_current_rise at ff (2.92 ns against 3); and bias_current took 191.8 uA at tt of its
200 uA, because the starve and step-timing currents flow on every edge. M2's peak comes from the sink groups'
drains, about 20 fF each, which pull M2's gate when their switches close. Switching the sinks at the source
instead cut M2's current by a quarter at ss through the switches' degeneration. The whole circuit keeps the
bias as its schematic; the entry bias_extracted_in_whole_circuit in signoff/pending lists what the drawn group of 9c9f1e4 still needs:
sink switches beside their fingers, less step-timing current, a model refit and interruption times that fall
in POST_BOOST at ff.

A wake that found VVDD charged dipped it past 20 mV
---------------------------------------------------

With wake dropped for 12 ns at 60 ns, in POST_BOOST, the dip over the whole sequence read 23.2 mV at tt and 27.5
mV at ff, and 20.6 mV at ff with the drop at 56 ns. A second wake after a 3-cycle sleep from ACTIVE read 17.1 mV
at tt and 20.3 mV at ff from its own edge, and 20.6 mV at ff after a 6-cycle sleep (``signoff sim`` of the wake
bench at 54c0a5e, sleep at 104 ns, extracted as in CI). After a 12-cycle sleep the same wake read only 8.7 mV at
tt, because the domain's clock buffer keeps switching in sleep and had pulled VVDD 13 mV below VDDL by the wake
edge.

Two charges add up. At sleep entry the segment driver lifts M3's gate, and the part of that swing after M3 stops
conducting couples through M3's overlap into a VVDD that nothing holds, since M2 is parked from ACTIVE on. VVDD
rose 8 mV above VDDL at tt, about 20 ns after the sleep. At the next wake's post_on the gate falls through the
same band before M3 conducts and pulls VVDD down, while M2, with no headroom, puts the charge back slowly. A wake
edge that came before the lift had decayed saw both.

Three attempts, each kept:

#. The sequencer keeps nl_on for eight cycles of the sleep tail after POST_BOOST or ACTIVE, so M2 is back on its
   bias before M3's gate leaves conduction and returns the coupled charge to VDDL. M3's gate was within 50 mV of
   VDDL 30 ns after post_on fell at tt and 40 ns at ss, 85 C, 1.62 V. The 60 ns case still read 23.5 mV at ff
   and the 3-cycle sleep 17.3 mV. At ff the fast 12/1 pull-up made M3 send its channel charge back to VDDL as a
   0.46 mA reverse pulse, which rang the rails by some 12 mV as the sleep began. The flow then missed
   setup at the slow corner by 0.105 ns on det_en, so det_en and nl_on are now decoded from the present state.
#. A 4/1 pull-up (was 12/1) with ten cycles of hold. In scratch runs on the schematic at ff the lift and most of
   the reverse pulse were gone, and the 60 ns case read 20.9 mV (22.6 mV for the first attempt on the
   schematic). What was left is the pull-down's coupling at the next post_on. VVDD sat 8 to 11 mV below VDDL
   while M2, in deep triode near 7 mS, put back some 60 uA, and that trough adds to the rails' ring from the
   interrupted takeover.
#. A 2/1 pull-down (was 3/1) lowers that coupling current, and POST_BOOST lasts three cycles so that M3 still
   takes over before ready at ss. On the extracted circuit at ff the 60 ns case reads 18.3 mV and the wake after
   a 3-cycle sleep 13.3 mV (``signoff sim`` at ff with the sleep at 104 ns). Every wake takes 4 ns longer, 50.6 ns
   at ss, and M3's current now rises in about 2.3 ns.

A reset is not covered by this. rst_n drops every enable at once, and while the reset and its synchroniser
last, the domain's clock discharges VVDD with every segment off. With rst_n asserted for 8 ns at 52, 56 or 60 ns
the dip over the sequence reads 19.5 to 23.9 mV at ff, which no row holds.

The model's M3 gate fell at 5 V/ns once the pull-up was slow
-------------------------------------------------------------

With the 4/1 pull-up, M3's gate no longer reached the middle of its conducting band within the model's driver
bench, which ended 45 ns after post_on fell. The rising fit then took its dead-band rate from the last sample,
102 V/ns at ss, and the ramp part blends the rising and falling rates over 5 mV at the start of each edge, so
the model's M3 gate fell by 0.6 V in 0.25 ns at post_on and the model read 74 mV of VGND at ss against 14.6 mV on
the transistors (409%). The driver bench now runs to 300 ns, and the model reads 7.0, 4.9 and 13.9% from the
transistors at tt, ss and ff (``signoff sim`` of the model bench at each corner, db29e3c's tree).

A wake after a long sleep with the domain's clock held found VVDD lifted
------------------------------------------------------------------------

With the domain's clock held low while wake is low (clock_held = 1 in the wake bench), a wake after a 48-cycle
sleep from ACTIVE dipped VVDD by 24.7, 21.2 and 28.8 mV at tt, ss and ff, read from its own edge (``signoff sim``
at 6ce4d43, sleep_for = 192e-9). The ten-cycle hold let M2 park about 44 ns after the sleep, when M3's gate had
only reached 0.8 V at tt. The rest of that gate's rise, and M2's own park, coupled charge into a VVDD that nothing
held, so VVDD stayed 15 mV above VDDL at tt and 17 mV at ff until the wake, where M2 drained it and M3's falling
gate pulled VVDD lower still. The rows with the free-running bench clock had passed because the domain's clock
buffer discharges VVDD in sleep.

M2 is now held for 36 cycles, so nl_on falls 148 ns after the sleep. In scratch runs at 6ce4d43 with extra probes,
M3's gate came within 20 mV of VDDL 95 ns after the sleep at tt, 81 ns at ff and 137 ns at ss, -40 C, 1.62 V, the
slowest case of those run (111 ns at fs and 122 ns at ss, 85 C, 1.62 V). The 48-cycle case now reads 15.3, 12.2
and 18.0 mV at tt, ss and ff, and 17.5 mV at ff and 18.0 mV at sf, -40 C, 1.98 V (``signoff sim`` with the
crossing corners). What is left of the lift, 5.4 mV at tt and 6.6 mV at ff in scratch runs at 32f03ca, comes
after M3 is off: M2's channel charge as it parks, and the detectors' turn-off two cycles later. A wake within the hold, as after 12 or 24
cycles, finds M2 still on and reads 13.5 and 12.2 mV at ff.
