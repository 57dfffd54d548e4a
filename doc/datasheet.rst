Artrise datasheet
=================

Artrise is a three-step PMOS power-gating header for SKY130 (sky130A). It wakes an idle lane of an optical-link
transceiver while the neighbouring lane on the same package rails keeps running, and its main figure is the bounce on
VGND during that wake. A plain header that switches on at once draws the domain's charge in a surge, just as the
domain's logic passes through its metastable window and draws crowbar current of its own. Artrise splits the wake
into three steps, as in "A Three-Step Power-Gating Turn-on Technique for Controlling Ground Bounce Noise"
(Section 3):

#. PRE_BOOST. A small segment M1 (5 um) and the mirror-biased segment M2 charge VVDD quickly up to MS_START, about one
   PMOS threshold, where the domain's logic is still off.
#. NOISE_LIMIT. M2 alone (120 um, its gate a 1:60 copy of a 125 uA diode) carries the domain through the
   metastable window at a limited current of about 1.5 mA, up to MS_END, one lvt nfet threshold below VDD.
   Three charge-sharing steps take M2's gate across its dead band, and the diode's sinks then switch on one group
   after another along a short delay line, so that M2's current ramps up rather than steps.
#. POST_BOOST. The large segment M3 (2500 um) closes the last millivolts to VDD, and ready rises three cycles later.

Two continuous-time detectors with hysteresis mark MS_START and MS_END. A synchronous sequencer on the 250 MHz clock
arms each step, ends it on its synchronised detector or on a cycle count, and raises ready. In ACTIVE only M3 holds
VVDD, and in SLEEP, once its tail has run out, every segment, the bias and the detectors are off.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDL
     - supply
     - 1.62 to 1.98 V
     - die-side supply, shared with the neighbouring lane; source of all three segments
   * - VGND
     - supply
     - 0 V
     - die-side ground, shared with the neighbouring lane
   * - VDDA
     - supply
     - VDDL
     - supply of the bias, references and detectors; tied to VDDL at the macro's edge in every bench
   * - VVDD
     - output
     - 0 V to VDDL
     - virtual rail of the gated domain
   * - iref
     - input
     - 10 uA into the pin
     - reference current from its own supply; it flows in every state, sleep included
   * - clk
     - input
     - CMOS, VDDL
     - 250 MHz clock of the sequencer
   * - rst_n
     - input
     - CMOS, VDDL
     - asynchronous reset, active low, released through a two-flop synchroniser
   * - wake
     - input
     - CMOS, VDDL
     - 1 wakes the lane, 0 puts it to sleep; sampled on clk
   * - ready
     - output
     - CMOS, VDDL
     - 1 once VVDD is up; it is the domain's reset (active low) in every bench
   * - timeout
     - output
     - CMOS, VDDL
     - 1 when a step of the last wake ended on its cycle count instead of its detector

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDDL, VDDA
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 250 MHz, 100 ps edges through 50 ohm
   * - iref
     - 10 uA from a supply of its own, with 10 Mohm and 1 pF at the pin, as in every bench
   * - Package, each of VDD and ground
     - 0.217 ohm and 8.18 nH in series, 5.32 pF from the die node to board ground
   * - Neighbouring lane
     - a resistor of VDD / 10 mA (180 ohm at 1.8 V) from VDDL to VGND, 10 mA at the corner's supply
   * - Gated domain
     - 20 pF of cap_mim_m3_1 decoupling and a PRBS7 generator of sky130_fd_sc_hd cells at 250 MHz

The corners of every figure below are tt (1.80 V, 27 C, typical R and C), ss (1.62 V, -40 C, high R and C) and ff
(1.98 V, 85 C, low R and C).

The figures hold for these sources. The neighbour's resistor damps the package resonance. With a constant 10 mA
sink in its place the ring that ACTIVE entry excites is damped less, and scratch runs of the wake bench at 1.98 V
and -40 C read a dip of 8.2 mV at tt and 14.8 mV at ff, against 20 mV, and VGND of 25.3 and 32.6 mV. That case was
not run with the bias drawn. With an ideal 10 uA source and no capacitance at the iref pin, VGND reads higher,
25.2 mV at ff in a scratch run against 21.5 mV with the benches' source. (Scratch runs at fff9a65.)

Results
-------

Every figure in this table comes from one run of ``.ci/run`` (``make test``, which runs ``signoff run`` on each
configuration) on a clean clone of commit 41a6ccb with an empty HOME, on 2026-12-25. In the whole circuit the
header, the segment driver, cmp_hyst, ref_start and ref_end ran extracted from their layouts, the bias as its
schematic and the domain as kit cells from their schematics. Worst is the worst value over tt, ss and ff where
the row applies. Margin is the distance to the limit as a share of the limit, or in the row's unit where the
limit is zero. The goals gate nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
     - Margin
     - Source
   * - Domain wakes, VVDD within 5%, PRBS correct
     - at least 1
     - 1
     - every corner
     - met
     - all drawn blocks extracted but the bias
   * - VGND peak-to-peak during wake-up
     - at most 90 mV
     - 20.5 mV
     - ff
     - 77%
     - all drawn blocks extracted but the bias
   * - VGND peak-to-peak, 20 mismatch seeds at tt
     - at most 90 mV
     - 13.6 mV
     - tt
     - 85%
     - all drawn blocks extracted but the bias
   * - VGND peak-to-peak, stretch row
     - at most 50 mV
     - 20.5 mV
     - ff
     - 59%
     - all drawn blocks extracted but the bias
   * - VDDL peak-to-peak during wake-up
     - at most 150 mV
     - 15.7 mV
     - ff
     - 90%
     - all drawn blocks extracted but the bias
   * - Wake edge to ready, VVDD within 5%
     - at most 60 ns
     - 50.6 ns
     - ss
     - 16%
     - all drawn blocks extracted but the bias
   * - VVDD dip during wake-up
     - at most 20 mV
     - 12.1 mV
     - ff
     - 39%
     - all drawn blocks extracted but the bias
   * - VVDD dip over a wake interrupted by a 12 ns sleep, whole sequence (own row)
     - at most 20 mV
     - 18.4 mV
     - ff, sleep at 60 ns
     - 8%
     - all drawn blocks extracted but the bias
   * - VVDD dip of a wake after a sleep from ACTIVE, from its own edge (own row)
     - at most 20 mV
     - 13.4 mV
     - ff, 3-cycle sleep
     - 33%
     - all drawn blocks extracted but the bias
   * - The same with the domain's clock held low in sleep (own row)
     - at most 20 mV
     - 18.0 mV
     - ff, 48-cycle sleep
     - 10%
     - all drawn blocks extracted but the bias
   * - Header drop at 10 mA
     - at most 36 mV
     - 28.0 mV
     - ss
     - 22%
     - all drawn blocks extracted but the bias
   * - Header drop at 10 mA, header held by the drawn segment driver (signoff/power_path.toml)
     - at most 36 mV
     - 28.0 mV
     - ss
     - 22%
     - extracted header and segment driver, SIGNOFF PASS
   * - Sleep current from VDD
     - at most 3 uA
     - 0.83 uA
     - ff
     - 72%
     - all drawn blocks extracted but the bias
   * - Detector, reference and bias current during wake-up (mean)
     - at most 200 uA
     - 176 uA
     - tt
     - 12%
     - all drawn blocks extracted but the bias
   * - MS_END above MS_START
     - at least 100 mV
     - 168.5 mV
     - ss
     - 68%
     - all drawn blocks extracted but the bias
   * - MS_END above MS_START, bias drawn (signoff/detectors.toml)
     - at least 100 mV
     - 166.8 mV
     - ss
     - 67%
     - extracted detectors, references and bias, SIGNOFF PASS
   * - MS_END above MS_START, 20 mismatch seeds at ss
     - at least 100 mV
     - 136.2 mV
     - ss
     - 36%
     - all drawn blocks extracted but the bias
   * - Model VGND peak-to-peak against the transistors
     - at most 25%
     - 17.1%
     - tt
     - 7.9 points
     - model against the transistors as above
   * - Goal: VGND peak-to-peak
     - at most 15 mV
     - 20.5 mV
     - ff
     - missed (goal)
     - all drawn blocks extracted but the bias
   * - Goal: lane current slope
     - at most 0.5 mA/ns
     - 1.13 mA/ns
     - ff
     - missed (goal)
     - all drawn blocks extracted but the bias
   * - Sequencer bench, failed checks
     - 0
     - 0
     - RTL
     - met
     - RTL in Icarus
   * - Unknown outputs after reset
     - 0
     - 0
     - RTL
     - met
     - RTL in Icarus
   * - Route violations of the sequencer
     - 0
     - 0
     - flow
     - met
     - routed sequencer
   * - Setup slack, slow corner, 5% derate
     - at least 0 ns
     - 0.125 ns
     - ss, 1.60 V, -40 C
     - 0.125 ns
     - routed sequencer with its parasitics
   * - Hold slack, slow corner, 5% derate
     - at least 0 ns
     - 0.347 ns
     - ss, 1.60 V, -40 C
     - 0.347 ns
     - routed sequencer with its parasitics
   * - Setup slack, fast corner, 5% derate
     - at least 0 ns
     - 1.303 ns
     - ff, 1.95 V, -40 C
     - 1.303 ns
     - routed sequencer with its parasitics
   * - Hold slack, fast corner, 5% derate
     - at least 0 ns
     - 0.115 ns
     - ff, 1.95 V, -40 C
     - 0.115 ns
     - routed sequencer with its parasitics

The bias row holds the mean VDDA current from the wake edge to ready. Its largest 5 ns mean is 217 uA at ff. In
the same run VGND reads 12.9, 12.9 and 20.5 mV at tt, ss and ff, and the lane's current slope (header and VDDA
current smoothed over 0.5 ns) 0.76, 0.73 and 1.13 mA/ns. M1 carries at most 15.6 uA when VVDD crosses REF2 (ss)
and at most 45.1 uA over 20 seeds at tt, against the project's 50 uA, and M2 settles within 3.71 ns of det_en at
ss against 4 ns. Every bias branch settles within 2.27 ns of det_en (ff) against 3 ns. The detectors' hysteresis
is 35.9 to 45.8 mV at the corners and at least 30.3 mV over 20 seeds at ss.

The wakes interrupted by wake dropped for 12 ns or by rst_n asserted for 8 ns, at 30, 52, 56 and 60 ns after the
run's start, and the wakes that find VVDD at 0.8 or 1.5 V, keep VGND within 30.0 mV and VDDL within 30.8 mV, and
every one of them wakes the domain. Those are the only times run. A reset earlier in PRE_BOOST reads higher:
rst_n asserted for 8 ns at 26.5 ns read 35.9 mV of VGND and 38.9 mV of VDDL at tt (scratch run at fff9a65). With
wake dropped, the dip over the whole sequence stays within 18.4 mV (ff, 60 ns). With rst_n asserted, every
enable drops at once and the domain's clock discharges VVDD until the wake resumes, so the dip over the sequence
reaches 23.5 mV at ff, which no row holds (doc/design_notes.rst). A second wake after a sleep from ACTIVE of 3 or
12 cycles with the domain's clock running, read from its own edge, dips VVDD by 13.4 mV at worst (ff) and takes
26.6 ns, and 12.4 mV at worst over the crossings in doc/crossings.rst (sf, -40 C, 1.98 V). With the domain's clock
held low in sleep, a second wake after 12, 24 or 48 cycles dips VVDD by 18.0 mV at worst (ff, 48 cycles) and
takes 30.6 ns, and 18.0 mV over the crossings (sf, -40 C, 1.98 V). After a sleep longer than the 36-cycle hold,
VVDD starts 5 to 7 mV above VDDL, which is most of the difference.

Two of the project's own budgets are missed and listed in signoff/pending as out of reach. M2's current rises
from 10% to 90% in 2.12 ns at worst (ss) and M3's in 2.11 ns (ss), against 3 ns, after four and three recorded
attempts (doc/attempts/). The VGND row, which those budgets protect, holds with 77% margin.

The drawn header passes its own configuration (signoff/header.toml), the header with the drawn segment driver
signoff/power_path.toml, and the drawn detectors, references and bias signoff/detectors.toml, each with SIGNOFF
PASS. signoff/artrise.toml ends in SIGNOFF OPEN, with the two out-of-reach rows in signoff/pending.

Main curves
-----------

.. image:: wake_corners.png

A plain wake at tt, ss and ff on the transistors, with the header, the segment driver and the detectors
extracted and the bias as its schematic, from ``make wake-corners`` (the wake bench through ``signoff sim`` at
each corner's own temperature) at commit 41a6ccb, whose circuit is this release's. M2 starts the wake within about
1 ns of det_en: three charge-sharing steps carry its gate across the dead band and the diode's sinks then switch
on along the ramp line. M1 adds its ramped current once arm rises and is off again before VVDD reaches MS_END,
and M3 takes over in POST_BOOST. The largest VGND event is M2's turn-on. The steady ripple after the wake is the
PRBS domain switching at 250 MHz.

.. image:: compare_tt.png

Artrise against an abrupt header (M3 alone, its gate switched by one strong inverter) and against a single
header (M3 alone, its gate ramped by a weak driver sized for Artrise's worst wake time, 50.6 ns at ss), on the
same package, neighbour, clock and domain, from ``make compare`` at commit f36ab81 (doc/compare.rst). That was
before the sleep tail's hold went from ten to 36 cycles, which a plain wake never reaches, and before the wake
bench gained its clock gate, which moved the plain wake's VGND by up to 1.7 mV (CI runs at 963d3a8 and 41a6ccb):

.. list-table::
   :header-rows: 1

   * - Corner
     - Header
     - VGND p-p (mV)
     - VDDL p-p (mV)
     - VVDD dip (mV)
     - Wake (ns)
   * - tt
     - Artrise
     - 14.1
     - 14.1
     - 6.6
     - 46.5
   * - tt
     - abrupt
     - 904.7
     - 901.0
     - 1546.3
     - 13.6
   * - tt
     - single ramp
     - 26.2
     - 26.6
     - 27.6
     - 39.3
   * - ss
     - Artrise
     - 14.6
     - 13.2
     - 4.5
     - 50.6
   * - ss
     - abrupt
     - 586.3
     - 621.7
     - 1132.9
     - 14.2
   * - ss
     - single ramp
     - 25.0
     - 25.6
     - 26.8
     - 50.6
   * - ff
     - Artrise
     - 21.5
     - 17.6
     - 11.8
     - 46.5
   * - ff
     - abrupt
     - 1193.8
     - 1108.8
     - 1803.9
     - 12.9
   * - ff
     - single ramp
     - 25.7
     - 23.4
     - 23.1
     - 30.9

The abrupt header bounces VGND 40 to 64 times as much as Artrise. The single ramp, sized to the same worst wake
time, bounces VGND 1.2 to 1.9 times as much, and because its current stops sharply once its gate crosses the
conducting band, VVDD then dips by 23 to 28 mV against the specification's 20 mV at every corner. A plain header
has no ready, so its wake time is read as VVDD within 5% of VDD, which favours the references.

.. image:: sweep_vdd.png
.. image:: sweep_temp.png
.. image:: sweep_neighbour_ma.png
.. image:: sweep_package_nh.png
.. image:: sweep_decap_pf.png

The records too long for CI run on the Verilog-A model with the sequencer RTL (``make sweeps`` at commit a338fcb,
doc/sweeps.rst). That is the first release's circuit and model, before M2's turn-on changed; the sweeps were not
run again. For supply and temperature the block benches run again at each point at tt and the model is
fitted anew; the neighbour, package and decoupling sweeps reuse the fits at tt.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Range
     - VGND p-p (mV)
     - VDDL p-p (mV)
     - Wake (ns)
   * - supply
     - 1.62 to 1.98 V
     - 18.8 to 29.8
     - 25.4 to 33.1
     - 42.4
   * - temperature
     - -40 to 85 C
     - 22.0 to 23.4
     - 26.6 to 31.0
     - 42.4
   * - neighbour current
     - 0 to 20 mA
     - 18.8 to 52.5
     - 22.2 to 61.4
     - 42.4
   * - package inductance
     - 5.73 to 10.63 nH
     - 23.1 to 24.4
     - 22.5 to 28.1
     - 42.4
   * - decoupling
     - 10 to 40 pF
     - 20.8 to 26.3
     - 28.1 to 32.7
     - 34.4 to 62.4

The wake time moves in whole clock periods, so it reads 42.4 ns over the supply and temperature sweeps on the
model, where the transistors need one period more at tt (46.5 ns). With 40 pF of decoupling the wake takes
62.4 ns, over the specification's 60 ns, because M2's limited current charges twice the charge; the
specification's domain has 20 pF. With no neighbour current the package tank loses its damping. There the model
reads 52.5 mV of VGND, and one transistor wake at tt read 30.7 mV (a scratch run with the neighbour resistor
removed, doc/design_notes.rst), so the model reads high off its fitted point.

Sequencer
---------

The sequencer (rtl/artrise_fsm.sv) has five states. Every output is a flop loaded from the decode of the next state,
and both detector outputs pass a two-flop synchroniser, so a step ends two to three cycles after its detector trips.

.. list-table::
   :header-rows: 1

   * - State
     - det_en
     - nl_on
     - arm
     - post_on
     - ready
     - Leaves on
   * - SLEEP
     - 1 for the tail after wake falls (2 cycles, or 38 after POST_BOOST or ACTIVE), then 0
     - 1 for the first 36 cycles of the tail after POST_BOOST or ACTIVE, then 0
     - 0
     - 0
     - 0
     - wake, in every cycle of the tail but the one in which nl_on has just fallen
   * - PRE_BOOST
     - 1
     - 1
     - 1 from the second cycle
     - 0
     - 0
     - MS_START or MS_END seen, or 10 cycles (timeout)
   * - NOISE_LIMIT
     - 1
     - 1
     - 0
     - 0
     - 0
     - MS_END seen, or 12 cycles (timeout)
   * - POST_BOOST
     - 1
     - 1
     - 0
     - 1
     - 0
     - 3 cycles
   * - ACTIVE
     - 0
     - 0
     - 0
     - 1
     - 1
     - wake low

A low wake in any step takes the sequencer back to SLEEP, where det_en stays high for two more cycles so that the
segments ramp off on a live bias. A sleep from POST_BOOST or ACTIVE first turns M2 back on for 36 cycles, while
M3's gate rises. The part of that swing after M3 stops conducting couples charge through M3's overlap into VVDD,
and M2 returns it to VDDL. The 36 cycles (148 ns from the sleep to nl_on falling) outlast the gate's rise to
within 20 mV of VDDL at ss, -40 C, 1.62 V (137 ns). M2's own park and the detectors' turn-off still leave VVDD
5 to 7 mV above VDDL when the domain's clock is held in sleep (scratch runs at 32f03ca at tt and ff). The timeout flag is
cleared at the start of each wake and set when PRE_BOOST or NOISE_LIMIT ends on its count. At 250 MHz the counts are 40 ns for PRE_BOOST and 48 ns for NOISE_LIMIT, well past
the detectors' trips at every corner. A wake that ends on both counts enters ACTIVE after 25 cycles (100 ns).

The sequencer goes through the kit's stock OpenROAD flow on sky130hd at 250 MHz (doc/flow.rst). It routes with
no violation and meets setup and hold at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty with
a 5% derate (figures in the results table). wake must come from a register on the rising edge of clk and
arrive within 1.2 ns of it.

Layout
------

The header, the segment driver, the bias and the three detector blocks are drawn, one Magic script a block
under layout/, and pass DRC and LVS in ``signoff run`` on signoff/header.toml, signoff/power_path.toml and
signoff/detectors.toml. The whole circuit runs every block extracted but the bias, which runs there as its
schematic (see Not run), and the domain, which is kit cells from their schematics.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Matching and wells
   * - header
     - 2162 um\ :sup:`2`
     - M3 as five 25-finger arrays under interleaved VDDL and VVDD combs on metal2 to metal4, M2's 60 fingers
       on their gate bus, M1, guard rings on VDDL. The drawn buses come to 0.404 ohm a side at the
       high-resistance corner, the figure that the core netlist carries.
   * - cmp_hyst
     - 276 um\ :sup:`2`
     - input pair as a common centroid with dummies at both ends, load and its copies side by side with end
       dummies, every well tapped
   * - ref_end
     - 254 um\ :sup:`2`
     - the lvt diode in its own p-well, tied to its source, inside a deep n-well on VDDA
   * - ref_start
     - 24 um\ :sup:`2`
     - the pfet diode in a tapped n-well
   * - seg_driver
     - 705 um\ :sup:`2`
     - one pfet row over one nfet row with a routing channel between; the M3 gate drive at the edge that
       faces M3's gate bus; substrate and n-well taps along both rails
   * - bias
     - 4338 um\ :sup:`2`
     - the mirror row's unit fingers (iref diode, tails, reference sinks, the M2 diode's sink groups, the
       ramp line's and step timing's starve devices) interdigitated and mirrored about the MS_START tail, with
       a dummy at each end; M2's gate diode, five 2/0.25 fingers, at the edge that faces the header; the start
       pulse's and the steps' reservoirs as MIMs; every well tapped
   * - sequencer
     - 59.2 um x 59.2 um die, 1718 um\ :sup:`2` of cells
     - stock flow on sky130hd (doc/flow.rst)

.. image:: header.png
.. image:: seg_driver.png
.. image:: cmp_hyst.png
.. image:: ref_end.png
.. image:: ref_start.png
.. image:: bias.png

Integration
-----------

- iref must flow in every state, sleep included, from a supply of its own. The mirror's gates then never have to be
  recharged from 10 uA at a wake. Its 10 uA is not part of the sleep current.
- VDDA is the sense block's supply. Every bench ties it to VDDL at the macro's edge, and no other supply was run.
  M2's gate diode sits on VDDA while M2's source is VDDL, so the two must stay together.
- The clock must run whenever wake may change, and for 38 cycles after wake falls. Only the sequencer's
  registers see it in the core. The domain's own clock, like its other inputs, should be held low while wake is
  low (next item). The wake bench feeds the domain through an and2_1 on VDDL whose enable is wake
  (clock_held = 1) or VDDL (clock_held = 0). Rows hold a second wake after 3 and 12 cycles of sleep with the
  clock running and after 12, 24 and 48 cycles with it held. A running domain clock switches the domain's clock
  buffer on VVDD in sleep and slowly pulls VVDD down. A held one leaves VVDD where the sleep tail left it, 5 to 7 mV
  above VDDL.
- ready is the domain's reset. The domain must not start until ready is high, and it must treat VVDD as lost once
  wake falls.
- While the lane sleeps, its inputs must be held at VGND or isolated, because VVDD floats in sleep. It settles
  where the header's leakage balances the domain's, well above VGND and near VDDL when hot, so the domain is
  neither powered nor discharged: 1.06 V at ss, -40 C, 1.29 V at tt and 1.97 V at ff, 85 C in the operating point
  of the sleep bench without its 1 kohm (scratch runs at fff9a65). The sleep bench itself holds the domain's clock
  and reset low and pulls VVDD to VGND through 1 kohm.
- timeout is for test and status only. A wake that ends on its counts still completes, with higher bounce.

Not run
-------

The following was not run, or runs only in part:

- The sf and fs corners and the crossings of supply and temperature run only in ``make crossings``
  (doc/crossings.rst, at d879065), outside CI. At fs, 85 C the MS_START tail leaves saturation (headroom -21.4
  and -12.2 mV) and M1 still carries 75.1 uA at REF2 at 1.62 V, and at ff and sf, -40 C, 1.62 V the bias settles
  in 3.14 and 3.42 ns against 3 ns; all stay open in signoff/pending.
- The bias is drawn and runs extracted in signoff/detectors.toml, but the whole circuit runs it as its
  schematic: drawn, its M2 gate group took m2_settle to 6.4 ns at ss, and a faster drawing (commit 9c9f1e4) met
  m2_settle but missed five other rows (doc/design_notes.rst, signoff/pending). The domain is kit cells from
  their schematics. So signoff calls the rows of the whole circuit "met on the schematic".
- Extraction is of capacitance only. The header's bus resistance is computed from the drawn geometry, and no
  inductance is extracted.
- Mismatch runs 20 fixed seeds, at tt for VGND and M1's hand-off and at ss for the trip gap.
- VDDA was never run apart from VDDL.
- The flow's ``make lvs`` fails as installed and is not run. The routed sequencer was not simulated with its
  parasitics in the wake bench, which runs the RTL through d_cosim.
- The sweeps run on the model alone, with one transistor check (0 mA of neighbour current at tt).
- ngspice's devices are silent in a transient, so no noise of the detectors or the bias is in any figure.
- The model's fitted hysteresis (84 to 146 mV in the CI run) is not the detectors' hysteresis (36 to 46 mV on the trip
  bench). It stands for the slower falling trip, which no wake uses.
