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

RESULTS_TABLE

## Running it

Artrise needs the sky130A PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, Python 3 with the packages
in requirements.txt, and `signoff`, the project's sign-off tool. Only a `signoff run` that ends in SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

On a fresh machine, two commands set up and run everything:

```
make wake          # one wake at typical: prints its figures and writes doc/wake_tt.png
make test          # the test command of CI: build, pytest, signoff run on every configuration, pending list
```

`.ci/run` installs what the project uses and then calls `make test`. While designing, a single bench at a single
corner runs with `signoff sim signoff/artrise.toml BENCH --corner tt`.

## Layout of the repository

| Path | Contents |
|---|---|
| netlists/ | one hand-written SPICE subcircuit a block: header, seg_driver, cmp_hyst, ref_start, ref_end, bias, domain, and the core that wires them |
| rtl/ | the sequencer (artrise_fsm.sv) and its d_cosim wrapper |
| tb/ | the sequencer's self-checking testbench and its reset test in Icarus |
| benches/ | ngspice decks: wake, drop, sleep, trip, and the lane netlist that wake shares |
| measure/ | Python figures of the wake bench (dip, peak-to-peak, wake time, PRBS check) and the plot |
| tests/ | pytest cases of measure/, inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes and the plot of a wake |
