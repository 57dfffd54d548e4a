# Artrise

Artrise is a three-step PMOS power-gating header for SKY130 (sky130A) that wakes an idle lane of an optical-link
transceiver without disturbing its neighbours on the shared package rails. Its main figure is the bounce on VGND
while the lane wakes. A noise-limiting segment (M2), biased from a mirror, starts the wake. A pre-boost segment (M1)
adds about 1 mA until VVDD reaches MS_START, about one PMOS threshold. M2 alone then carries the domain through the
window in which its logic is metastable, up to MS_END, and a large post-boost segment (M3) closes the last
millivolts to VDD. Two continuous-time detectors mark MS_START and MS_END, and a synchronous sequencer arms each step
and raises ready. The technique follows Singh et al., "A Three-Step Power-Gating Turn-on Technique for Controlling
Ground Bounce Noise" (ISLPED 2010), Section 3.

```
 board VDD --R,L--+-- VDDL -----------------------+---------------+
         5.32 pF =|                               |               |  neighbour lane
                  |                        +------+------+        |  (10 mA)
   iref ---->  +--+-----+   vbp_nl         |   header    |        |
 (own supply)  |  bias  |----------------->|  M1 M2 M3   |        |
               +--+-----+                  +--^---^---^--+        |
                  | tails, REF1, REF2         |   |   |           |
           +------+-------+  ms_start   +-----+---+---+--+  VVDD  +--------------------+
 VVDD ---->| cmp_hyst x2  |------------>|   seg_driver   |--------| domain: PRBS7 of hd |
           | ref_start    |             | start latch,   |        | cells, 20 pF MIM    |
           | ref_end      |             | ramped drives  |        +---------+----------+
           +------+-------+             +-------^--------+                  | rst_n
                  | ms_start, ms_end            | det_en nl_on arm post_on  |
                  |                     +-------+--------+                  |
                  +-------------------->|   sequencer    |---- ready -------+
         clk, rst_n, wake ------------->|  (RTL, 250 MHz)|---- timeout
                                        +----------------+
 board 0 --R,L--+-- VGND (5.32 pF to board ground)
```

## Results

The datasheet is [doc/datasheet.rst](doc/datasheet.rst): pins, operating conditions, the results with their
margins and sources, the main curves, the layouts, the sequencer and the integration notes.

Every figure below comes from one run of `.ci/run` (which calls `make test`, and so `signoff run` on each
configuration) on a clean clone at commit 41a6ccb on 2026-12-25, with an empty HOME. It took 27 min 22 s on 8
cores. In that run the header, the segment driver,
cmp_hyst, ref_start and ref_end are simulated extracted from their layouts in the whole circuit. The bias is drawn
and runs extracted in signoff/detectors.toml, but the whole circuit runs it as its schematic (see below), and the
domain is kit cells from their schematics, which is why signoff calls the rows of the whole circuit "met on the
schematic". Worst is the worst value over tt (1.80 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V, 85 C) where the
row applies.

| Row | Limit | Worst | Where | Blocks | Status |
|---|---|---|---|---|---|
| domain wakes, VVDD within 5%, PRBS correct | 1 | 1 | every corner | all drawn blocks extracted but the bias | met |
| VGND peak-to-peak during wake-up | at most 90 mV | 20.5 mV | ff | all drawn blocks extracted but the bias | met |
| VGND peak-to-peak, 20 mismatch seeds | at most 90 mV | 13.6 mV | tt | all drawn blocks extracted but the bias | met |
| VDDL peak-to-peak during wake-up | at most 150 mV | 15.7 mV | ff | all drawn blocks extracted but the bias | met |
| wake edge to ready, VVDD within 5% | at most 60 ns | 50.6 ns | ss | all drawn blocks extracted but the bias | met |
| VVDD dip during wake-up | at most 20 mV | 12.1 mV | ff | all drawn blocks extracted but the bias | met |
| VVDD dip over a wake interrupted by a 12 ns sleep (own row sleep_in_step_dip) | at most 20 mV | 18.4 mV | ff, sleep at 60 ns | all drawn blocks extracted but the bias | met |
| VVDD dip of a wake after a sleep from ACTIVE, from its own edge (own row rewake_dip) | at most 20 mV | 13.4 mV | ff, 3-cycle sleep | all drawn blocks extracted but the bias | met |
| the same with the domain's clock held low in sleep (own row held_rewake_dip) | at most 20 mV | 18.0 mV | ff, 48-cycle sleep | all drawn blocks extracted but the bias | met |
| header drop at 10 mA | at most 36 mV | 28.0 mV | ss | all drawn blocks extracted but the bias | met |
| header drop, header alone (signoff/header.toml) | at most 36 mV | 28.0 mV | ss | extracted | SIGNOFF PASS |
| header drop, header held by the drawn segment driver (signoff/power_path.toml) | at most 36 mV | 28.0 mV | ss | extracted | SIGNOFF PASS |
| sleep current from VDD | at most 3 uA | 0.83 uA | ff | all drawn blocks extracted but the bias | met |
| detector, reference and bias current during wake-up (mean) | at most 200 uA | 176 uA | tt | all drawn blocks extracted but the bias | met |
| MS_END above MS_START | at least 100 mV | 168.5 mV | ss | all drawn blocks extracted but the bias | met |
| MS_END above MS_START, bias drawn (signoff/detectors.toml) | at least 100 mV | 166.8 mV | ss | detectors, references and bias extracted | SIGNOFF PASS |
| MS_END above MS_START, 20 mismatch seeds | at least 100 mV | 136.2 mV | ss | all drawn blocks extracted but the bias | met |
| VGND peak-to-peak, stretch | at most 50 mV | 20.5 mV | ff | all drawn blocks extracted but the bias | met (stretch) |
| model VGND peak-to-peak against the extracted transistors | at most 25% | 17.1% | tt | Verilog-A model; transistors as in the rows above | met |
| sequencer testbench failures | 0 | 0 | RTL | | met |
| unknown outputs after reset (Icarus) | 0 | 0 | RTL | | met |
| sequencer route violations (stock flow) | 0 | 0 | sky130hd | routed | met |
| setup and hold slack at slow, 5% derate | at least 0 ns | 0.125 and 0.347 ns | ss, 1.60 V, -40 C | routed, with parasitics | met |
| setup and hold slack at fast, 5% derate | at least 0 ns | 1.303 and 0.115 ns | ff, 1.95 V, -40 C | routed, with parasitics | met |
| goal: VGND peak-to-peak | at most 15 mV | 20.5 mV | ff | all drawn blocks extracted but the bias | missed (goal) |
| goal: lane current slope (lane_didt_ma_ns) | at most 0.5 mA/ns | 1.13 mA/ns | ff | all drawn blocks extracted but the bias | missed (goal) |

VGND reads 12.9, 12.9 and 20.5 mV at tt, ss and ff, and the lane's current slope (header and VDDA current
smoothed over 0.5 ns) 0.76, 0.73 and 1.13 mA/ns, against the goals of 15 mV and 0.5 mA/ns, which gate nothing.
The bias_current row holds the mean VDDA current from the wake edge to ready; its largest 5 ns mean
(bias_peak_ua) is 217 uA at ff. Of the project's own rows, M2 settles in 3.71 ns at ss against 4 ns, every bias
branch settles within 2.27 ns of det_en (ff) against 3 ns, the smaller hysteresis is 30.3 mV over 20 seeds at ss
against 30 mV, and M1 carries at most 15.6 uA at REF2 (ss) and 45.1 uA over 20 seeds at tt against 50 uA. The
current rise of M2 (2.12 ns, ss) and of M3 (2.11 ns, ss) stays under the 3 ns budget after four and three
recorded attempts (doc/attempts/); both are listed as out of reach in signoff/pending with their reasons. All five
planted faults (M3 at minimum length, the reset synchroniser cleared to its released level and the REF2 sink
with four fingers in signoff/artrise.toml; ref_end without its deep n-well and a ramp-line sink finger of the
bias drawn as a dummy in signoff/detectors.toml) were caught in that run. signoff/artrise.toml ends in SIGNOFF
OPEN, with every open item in signoff/pending; the other three configurations end in SIGNOFF PASS.

The bias is drawn (layout/bias.tcl) and passes DRC, LVS and the trip bench extracted, but drawn, its M2 gate group
took m2_settle to 6.4 ns at ss in the whole circuit. A faster drawing (commit 9c9f1e4) met m2_settle but missed
five other rows there, so the whole circuit keeps the bias's schematic; doc/design_notes.rst and the entry
bias_extracted_in_whole_circuit in signoff/pending give the figures. The crossing runs (doc/crossings.rst, at
d879065, whose circuit is the CI run's) meet every binding row but those listed in signoff/pending: the MS_START
tail's headroom and M1's hand-off at fs, 85 C, and the bias settling at ff and sf, -40 C, 1.62 V. There the wake
after a sleep from ACTIVE dips VVDD by 12.4 mV at worst with the domain's clock running and by 18.0 mV with it
held low in sleep (both sf, -40 C, 1.98 V), and the plain wake takes 50.6 ns at worst (sf, -40 C, 1.62 V).

![VVDD, VGND and VDDL during a wake at typical](doc/wake_tt.png)

The plot is what `make wake` draws from one extracted wake at tt (`signoff sim signoff/artrise.toml wake --corner tt`
at 27 C with no interruption), from the record that `make wake-corners` wrote at commit 41a6ccb, the CI run's. VGND and VDDL are shown about their means. doc/wake_corners.png shows the same wake at tt, ss and ff with
the segment currents.

Beyond CI, `make compare` (at commit f36ab81, before the ten-cycle hold became 36 cycles and the wake bench's clock gate) sets Artrise beside
an abrupt header and a single slow-ramp header (doc/compare.rst): the abrupt header bounces VGND 40 to 64 times as
much, and the single ramp, sized for the same worst wake time, bounces VGND 1.2 to 1.9 times as much and dips
VVDD by 23 to 28 mV against the 20 mV row. `make sweeps` runs the model over supply, temperature, neighbour
current, package inductance and decoupling (doc/sweeps.rst); its last run is of the first release (commit
a338fcb), before the M2 turn-on changed, and was not run again. There, with 40 pF of decoupling, the wake took
62.4 ns, over the 60 ns row, which is written for the 20 pF domain.

## Layout

Each drawn block is one Magic script in layout/ that places the kit's device generators and wires them.

| Block | Area | Matching and wells |
|---|---|---|
| header | 2162 um2 | M3 as five 25-finger arrays under interleaved VDDL and VVDD combs (metal2 to metal4), M2's 60 fingers with their gate bus, M1, guard rings on VDDL; the script prints the bus resistance (0.404 ohm a side at the high-resistance corner, down to the diffusion contacts) that the core netlist carries |
| cmp_hyst | 276 um2 | input pair as a common centroid (inn, inp, inp, inn) with dummies at both ends; load, its copy and the hysteresis copy side by side with end dummies; every well tapped |
| ref_end | 254 um2 | the lvt diode in its own p-well, tied to its source, inside a deep n-well on VDDA |
| ref_start | 24 um2 | the pfet diode in a tapped n-well |
| seg_driver | 705 um2 | one pfet row over one nfet row with a routing channel between; the M3 gate drive (four-finger xd7 and xd5) at the edge that faces M3's gate bus; substrate and n-well taps along both rails |
| bias | 4338 um2 | the mirror row's unit fingers (iref diode, tails, reference sinks, the M2 diode's sink groups, the ramp line's and step timing's starve devices) interdigitated and mirrored about the MS_START tail, with a dummy at each end; M2's gate diode, five 2/0.25 fingers, at the edge that faces the header; start-pulse and step reservoirs as MIMs; every well tapped |

Areas are those that signoff prints for the drawn cells (signoff/power_path.toml and signoff/detectors.toml in
the CI run above).

![header](doc/header.png) ![seg_driver](doc/seg_driver.png) ![cmp_hyst](doc/cmp_hyst.png) ![ref_end](doc/ref_end.png)
![ref_start](doc/ref_start.png) ![bias](doc/bias.png)

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| wake | the whole lane (benches/lane.spice): board supply and ground behind the package model, the neighbour as a resistor of VDD / 10 mA (180 ohm at 1.8 V), iref from its own supply with 10 Mohm and 1 pF at the pin, clk, rst_n and wake through 50 ohm with 100 ps edges, the sequencer RTL in Icarus through d_cosim, every analog block as transistors and the PRBS domain, clocked through an and2_1 on VDDL that holds its clock low while wake is low when clock_held = 1; it starts asleep with VVDD at 0 V, wakes at 20 ns and runs 280 ns, or to 200 ns past a second wake's edge | woke, vgnd_pp_mv, vddl_pp_mv, wake_ns, vvdd_dip_mv, the same of the last wake where there are two (last_*), bias_ua, bias_peak_ua, hdr_didt_ma_ns, lane_didt_ma_ns, timeout, segment current rise and fall times, m2_settle_ns, vvdd_at_m1_off_mv, i1_at_ref2_ua |
| drop | ACTIVE control levels held for 2 us through the sequencer's output buffers, 10 mA beside the domain | drop_mv, g3_drift_mv |
| sleep | SLEEP control levels through the same buffers, VVDD pulled to VGND through 1 kohm, current averaged over the last 200 ns of a 1 us transient | sleep_ua, sleep_vdda_ua |
| trip | the sense block (bias, references, both detectors) with VVDD swept by a 1 V/us triangle, then a 0.1 V/ns ramp; headroom is read from copies of the pair and loads on the labelled node voltages, because extraction renames the devices | ms_start_mv, ms_end_mv, trip_gap_mv, hysteresis_mv, headroom_mv, bias_settle_ns, delay_start_ns, delay_end_ns |
| enable | the sense block with det_en rising while VVDD sits at 0 V or above REF2 | false_edges on the synchronised detector outputs |
| drop (signoff/header.toml) | the drawn header alone, its gates at the ACTIVE levels, 10 mA, with the drawn bus resistance | drop_mv |
| fsm | the sequencer's self-checking testbench and reset test in Icarus | failures, unknown_outputs |
| flow | the sequencer through the stock OpenROAD flow on sky130hd at 250 MHz (flow/), then OpenSTA on the routed netlist and its parasitics with the slow and the fast Liberty each alone and a 5% derate (doc/flow.rst) | route_violations, setup and hold slack at slow and fast |
| model | block benches of the header, detectors, drivers, bias and domain at the corner, a numpy fit of the Verilog-A model (va/), the model with the sequencer RTL through d_cosim, and the wake deck's circuit on the transistors (doc/model.rst) | vgnd_pp_error_pct, the model's and the transistors' figures, the fitted trip points |

The wake bench also runs the mode changes as own rows: wake dropped for 12 ns at 30, 52, 56 and 60 ns, rst_n asserted
for 8 ns at the same times, wakes that find VVDD at 0.8 V and 1.5 V, and a second wake after a sleep from ACTIVE
(wake low at 108 ns, 37 to 42 ns after ready, for 3 or 12 cycles with the domain's clock running, and for 12, 24
or 48 cycles with it held low in sleep), whose rail rows, wake time and PRBS are read from its own edge. The dip of the wakes with wake dropped is read over the whole sequence; no row holds the dip of
the wakes with rst_n asserted, which reaches 23.5 mV at ff in that run (doc/design_notes.rst). It prints which step each interruption
hit (interrupted_step). In the run above, 30 ns hit PRE_BOOST at every corner; at tt and ff 52 ns hit NOISE_LIMIT
and 56 and 60 ns POST_BOOST, and at ss 52 ns hit PRE_BOOST, 56 ns NOISE_LIMIT and 60 ns POST_BOOST. The drop and sleep benches drive the sequencer's output levels from sources rather than
running the sequencer, because in those states it holds them static. The iref source sits on its own supply, so its
10 uA is not part of the sleep current.

## Running it

Artrise needs the sky130A PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, OpenVAF, Magic,
OpenROAD-flow-scripts under `$FLOW_HOME` (with Yosys, OpenROAD and OpenSTA), Python 3 with the packages in
requirements.txt, and `signoff`, the project's sign-off tool. Only a `signoff run` that ends in SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

On a fresh machine, two commands set up and run everything:

```
make wake          # one wake at typical: prints its figures and writes doc/wake_tt.png
make test          # the test command of CI: build, pytest, signoff run on every configuration, pending list
```

Outside CI, `make va` compiles the Verilog-A model into build/va/ (OpenVAF; `make all` does it too),
`make sweeps` runs the model's long records (doc/sweeps.rst), `make compare` runs Artrise against an abrupt and a
single-ramp header (doc/compare.rst), `make wake-corners` plots a wake at tt, ss and ff, and `make flow` runs the
sequencer through the stock flow into build/flow/. `make layout` draws the six blocks into build/layout/ (Magic), `make png` makes the layout
pictures in doc/ (KLayout's Python module, `$PYTHON_EXE`), and `make crossings` runs each block's shortest bench at
the crossings of the specification's ranges and writes doc/crossings.rst.

`.ci/run` installs what the project uses and then calls `make test`. While designing, a single bench at a single
corner runs with `signoff sim signoff/artrise.toml BENCH --corner tt`.

## Layout of the repository

| Path | Contents |
|---|---|
| netlists/ | one hand-written SPICE subcircuit a block: header, seg_driver, cmp_hyst, ref_start, ref_end, bias, domain, the sense block and the core that wire them |
| layout/ | one Magic script a drawn block: header, seg_driver, cmp_hyst, ref_start, ref_end, bias |
| scripts/ | the crossing runs, the comparison with simpler headers, the wake plots and the layout pictures |
| rtl/ | the sequencer (artrise_fsm.sv) and its d_cosim wrapper |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow, and the script of the flow bench |
| va/ | the Verilog-A model, one module a part |
| model/ | the model bench: block benches, fits, the model run and the comparison with the transistors, and the sweeps |
| tb/ | the sequencer's self-checking testbench and its reset test in Icarus |
| benches/ | ngspice decks: wake, drop, header_drop, sleep, trip, enable, the lane netlist that wake shares and the header copy that reads its segment currents |
| measure/ | Python figures of the wake bench (dip, peak-to-peak, wake time, PRBS check) and the plot |
| tests/ | pytest cases of measure/, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configurations (whole circuit, drawn header, drawn header and segment driver, drawn detectors and bias), the locked limits and the pending list |
| doc/ | the datasheet, design review, design notes, crossings, model, sweeps, comparison and flow records, plots and layout pictures |
