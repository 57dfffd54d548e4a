Verilog-A model
===============

The model replaces every analog block of Artrise by a few equations, so that records too long for the
transistors (``make sweeps``) can run in seconds. It keeps the lane around it as the wake bench has it: the
package, the neighbour, the clock and the stimulus, the sequencer RTL in Icarus through d_cosim, and the
sequencer's pin buffers. Each part is one Verilog-A module under ``va/``, compiled by OpenVAF (``make va``)
into ``build/va/`` and loaded through ``[spice] osdi``. ``benches/model_core.spice`` wires the parts as
``netlists/artrise_core.spice`` wires the blocks, bus resistors included.

Every parameter is fitted with numpy at the corner being judged, from block benches that simulate the
corner's netlists (``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the header and the detectors are
extracted). No parameter is typed in by hand. The fits run in ``python3 -m model``, which is the command of
the ``model`` bench.

Parts
-----

.. list-table:: Verilog-A parts
   :header-rows: 1

   * - Module
     - Stands for
     - Fitted from
   * - ``segment``
     - M1, M2 and M3, one instance each
     - ``model_header.sp``: DC current against gate and drain voltage, gate charge of a full swing
   * - ``ramp``
     - the gate drives g1, vbp_nl and g3
     - ``model_drivers.sp``: the core with VVDD held by a source, each gate edge into the real header
   * - ``start_latch``
     - the MS_START latch and M1's time limit in seg_driver
     - ``model_drivers.sp``: arm to the limit, MS_START to M1's gate
   * - ``detector``
     - cmp_hyst with its reference (ref_start or ref_end) and bias
     - ``model_sense.sp``: VVDD ramps at 0.05, 0.1 and 0.2 V/ns across both trip points
   * - ``bias_load``
     - the VDDA current of bias, references and detectors, and the load on det_en and nl_on
     - ``model_drivers.sp``: VDDA current after det_en and nl_on, with M2's gate on vbp_nl, and the
       charge that each enable draws
   * - ``domain_load``
     - the PRBS domain and its 20 pF
     - ``model_domain.sp``: VVDD ramps at two rates in reset, then 13 clock periods running

Header segment
~~~~~~~~~~~~~~

Each segment is a pfet law in its own gate, source and drain voltages, scaled by the drawn width W. With
the overdrive taken smoothly through threshold,

.. math::

   v_{ov} = n_{vt} \ln\left(1 + e^{(V_{SG} - V_{th}) / n_{vt}}\right), \qquad
   V_{dsat} = k_v v_{ov} + n_{vt}

.. math::

   I_{dsat} = k_p W v_{ov}^{\alpha} (1 + \lambda V_{SD}), \qquad
   I_D = I_{dsat}\, x (2 - x) \text{ for } x = V_{SD} / V_{dsat} < 1, \quad I_D = I_{dsat} \text{ above}

The source is whichever of VDDL and VVDD is higher, so a segment can conduct backwards when VVDD rings
above VDDL. The gate charge is :math:`c_g W` per volt. It is split equally between source and drain in
triode and by the fitted ``share`` in saturation, with the saturation weight :math:`x (2 - x)`. The share
matters because the source part of the gate current passes through the package, while the drain part closes
through the domain's decoupling. The law is fitted by bounded Levenberg-Marquardt on the relative error
(floored at 1% of the largest current) over the full grid of gate and drain voltage. The share is the source
current less the channel's DC current, integrated over a gate fall with VVDD at VGND.

Gate drives
~~~~~~~~~~~

A ramp part follows its control input after a lag and drives its gate towards the goal (VGND for g1 and g3
when on, the settled vbp_nl for M2, the top rail when off). Its state is the gate's offset from the goal,
which keeps the operating point at zero. The goal moves with the top rail, and the gate moves with it at
once, as the transistor gate does through its source overlap, so only a change of the control input makes
it ramp. In the dead band above :math:`V_{top} - V_{th}`, where the segment
is off, the gate moves at a fitted constant rate. In the conducting band it moves as

.. math::

   \frac{dV_g}{dt} = s \tanh\left(\frac{V_{goal} - V_g}{s \tau}\right)

with its own slope :math:`s` and time constant :math:`\tau` for each direction. The lag is the time from the
control edge until the gate has moved 10 mV, the dead-band rate is the mean rate across the band, and
:math:`s` and :math:`\tau` are the best of a 60 by 60 logarithmic grid against the waveform in the band.
This follows the drivers as the design notes describe them: quick through the dead band and slow where the
segment conducts.

For vbp_nl the bias crosses the dead band with three charge-sharing steps in about 1 ns, and the diode's
sinks then switch on one after another along the ramp line. The same law is kept for that edge. On the
drivers bench, M2's current computed from the fitted edge reaches 10, 50 and 90% of its settled value
within 0.04 ns of the circuit's at tt and ss. At ff the second and third steps already land in the
conducting band, which the law crosses at its dead-band rate, so its 50% and 90% points come 0.12 and
0.24 ns late.

The start latch sets when MS_START or the time limit arrives while arm is high, and clears with arm. The
limit is an internal ramp that reaches 1 after ``limit`` while armed, so no timer is used. Both the limit
and the latch delay are read from M1's gate in the drivers bench.

Detectors
~~~~~~~~~

A detector holds its decision on an internal state node :math:`s` between 0 and 1:

.. math::

   \tau \frac{ds}{dt} = e \cdot \tfrac{1}{2}\left(1 + \tanh\left(g (V_{VVDD} - V_{trip} + s\, h)\right)\right) - s,
   \qquad \tau = t_d / \ln 2

where :math:`e` is the enable and :math:`h` the hysteresis. The output is :math:`s` times VDDA. MS_END's
trip point is held as a distance below VDDA, as its reference is. The decision gain :math:`g` is 200 per
volt, a steepness of the model rather than a circuit figure. At each output edge the input is
:math:`V_{trip} + \dot V t_d`, so a straight line through the edges at the three ramp rates gives the trip
point as its intercept and the delay as its slope. The hysteresis is the gap between the rising and the
falling intercepts. It is larger than the trip bench's DC hysteresis (31 to 47 mV), because the falling
delay is longer than the rising one. In a wake VVDD only rises, so only the rising trip points and delays
act.

Bias
~~~~

The VDDA current is the settled current :math:`I_{dd}` while the bias is awake, a fitted delay after
det_en, the current :math:`I_{sink}` of the M2 gate diode's sinks in the share :math:`S` of them that is
on, and the start transient of the references, the switches and the charge-sharing steps. The sinks
switch on along the ramp line after nl_on rises and retire along it after nl_on falls, which takes
10 to 20 ns, so at ready most of their current outlasts the fall of det_en. The share follows nl_on,
with :math:`e_{nl}` its smoothed level, as a first-order lag with one time constant each way,

.. math::

   \frac{dS}{dt} = e_{nl} \frac{1 - S}{\tau_{rise}} - (1 - e_{nl}) \frac{S}{\tau_{fall}}

A straight ramp follows the line's stages a little more closely, but stopping it at 0 and 1 with a
tanh collapsed the time step at ready. :math:`I_{dd}` is read with det_en alone once the sinks have
retired, :math:`I_{sink}` from the current just before nl_on falls, and each time constant is the best
of a logarithmic grid against the share in the record. The transient is a sum of sixteen Gaussians
spaced 0.25 ns apart over the time since the bias woke (a ramp held at zero while it sleeps),

.. math::

   I_{start} = \sum_{k=0}^{15} a_k e^{-((t_w - k\,\Delta) / \Delta)^2}, \qquad \Delta = 0.25\ \text{ns}

with the amplitudes from linear least squares on what the settled current and the sinks leave of the
drivers bench's VDDA current over the first 4.5 ns. It carries the steps' return of charge to VDDA,
the references' start pulse and what the lag misses of the sinks' rise. It matters: it is the first event
on VGND in every wake. The bias wakes where its VDDA current first leaves zero. The enables' edges
couple into VDDA slightly earlier than det_en's half-way point, and that part is not drawn.

The bias part also loads det_en and nl_on with capacitances, the charge that each pin draws over its
rising edge in the drivers bench divided by the swing. The gate drives' lags count from these loaded
pins. Without the load the model's enables rose 0.02 ns from 10% to 90% against about 0.7 ns on the
transistors at ss, and the model's bias and M2 started about 0.4 ns early.

Domain
~~~~~~

The domain is its charge :math:`c_0 v + c_1 v^2 / 2`, a leakage :math:`g v`, a window current
:math:`I_m e^{-((v - v_m)/w_m)^2}` while VVDD crosses the region where the gates are half on, and a clocked
charge drawn on both clock edges once VVDD passes the clock buffer's threshold,
:math:`(q_{idle} + r\, q_{run}) (v / V_{DD}) |dV_{clk}/dt| / V_{DD}`, where :math:`r` is ready. The clock's own
input charge returns to VGND. :math:`c_0` and :math:`c_1` come from the two ramp rates together, the static
terms from a grid fit of what is left, and :math:`q_{run}` from the running periods after reset.

Agreement
---------

The model bench runs, at each corner, the block benches, the fits, the model with the sequencer, and the
wake deck's circuit on the transistors (header and detectors extracted). Both records are measured as the
wake bench measures them, from the wake edge to 20 ns after ready.

The figures below are from ``signoff sim signoff/artrise.toml model --corner CORNER -j 1``, the three corners
side by side, on the tree of the commit that reads the gate drives' lags from the buffered pins and draws the
bias's start transient as fitted. The row model_agreement holds the VGND error to 25% at every corner.

.. list-table:: Model against the extracted transistors
   :header-rows: 1

   * - Corner
     - VGND p-p, model (mV)
     - VGND p-p, transistors (mV)
     - VGND error (%)
     - VDDL p-p, model (mV)
     - VDDL p-p, transistors (mV)
     - wake, model (ns)
     - wake, transistors (ns)
   * - tt
     - 23.1
     - 18.8
     - 23.0
     - 28.1
     - 26.0
     - 42.4
     - 46.5
   * - ss
     - 17.9
     - 23.7
     - 24.5
     - 22.8
     - 19.0
     - 46.4
     - 46.6
   * - ff
     - 28.7
     - 25.8
     - 11.2
     - 32.5
     - 30.9
     - 42.3
     - 42.5

The transistors' wake is 4 ns longer than the model's at tt because ready rose one clock period later:
MS_END reached the synchroniser 0.7 ns after the model's, across a clock edge. The margin to the row is
2.0% at tt and 0.5% at ss. At that commit no part of the model loaded its control input, so its det_en and
nl_on edges were faster than on the transistors, and the design notes record what loading only the bias's
enables gave.
Earlier versions read 11.3%, 19.7% and 1.4% (commit d1d41bc) and 13.8%, 24.6% and 6.4% (with the gate drives
on their top rail), but both counted the pin buffers' delay twice, and the first also let the segments pump
the package tank on the rail's ringing.

With the bias drive that replaced the boost window by the charge-sharing steps and the ramp line, and
the bias part as described above, the same command (with ``--samples 0``) read the figures below on the
tree of the commit that brings in the sinks' share. The error at tt is set by the model's VGND minimum of
-7.1 mV near 61 ns, against -4.5 mV on the transistors. As M3's gate falls through its dead band, the
segment part draws about 40% of M3's gate charge from VVDD, because it splits the gate charge by the
triode weight even before a channel has formed, while on the transistors that charge goes to the n-well
on VDDL. The model's VVDD then sags about 8 mV below the transistors' before M3 conducts, and the header
current at the takeover peaks at about 0.76 mA against 0.53 mA. That split is still to be changed. A first
scratch version that weighted it by the inversion level collapsed the time step as M3's gate moved.

.. list-table:: Model against the extracted transistors, sinks' share
   :header-rows: 1

   * - Corner
     - VGND p-p, model (mV)
     - VGND p-p, transistors (mV)
     - VGND error (%)
     - VDDL p-p, model (mV)
     - VDDL p-p, transistors (mV)
     - wake, model (ns)
     - wake, transistors (ns)
     - fitted trip gap (mV)
   * - tt
     - 18.6
     - 15.0
     - 23.9
     - 18.0
     - 14.3
     - 42.4
     - 42.5
     - 572.5
   * - ss
     - 15.4
     - 15.5
     - 0.5
     - 19.2
     - 14.3
     - 46.4
     - 46.6
     - 146.9
   * - ff
     - 22.3
     - 20.7
     - 7.5
     - 23.2
     - 17.8
     - 42.4
     - 42.5
     - 976.5

.. list-table:: Bias part, from the same runs
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - VDDA settled with det_en alone, sinks (uA)
     - 52.0, 124.2
     - 46.4, 118.7
     - 62.7, 127.5
   * - sinks' time constants, rise and fall (ns)
     - 0.56, 8.1
     - 0.80, 10.1
     - 0.37, 7.3
   * - load on det_en and nl_on (fF)
     - 21.7, 28.4
     - 21.0, 27.2
     - 22.7, 29.3
   * - start transient, net charge (fC)
     - 36
     - 32
     - 5

The delay after det_en reads at its floor of 10 ps at every corner, since the current moves before
det_en is half way.

The fitted parameters of the earlier runs follow. The segment law's error is the rms of the relative
error over the sweep grid, floored at 1% of the largest current. The hysteresis is the fitted one
described above.

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - M1 V\ :sub:`th` (V)
     - 0.841
     - 1.000
     - 0.700
   * - M1 k\ :sub:`p` (uA/um)
     - 79.9
     - 92.0
     - 67.9
   * - M1 alpha
     - 1.52
     - 1.59
     - 1.42
   * - M2 V\ :sub:`th` (V)
     - 0.912
     - 1.046
     - 0.799
   * - M2 k\ :sub:`p` (uA/um)
     - 84.8
     - 92.6
     - 81.2
   * - M2 alpha
     - 1.61
     - 1.65
     - 1.56
   * - M3 V\ :sub:`th` (V)
     - 0.880
     - 1.032
     - 0.741
   * - M3 k\ :sub:`p` (uA/um)
     - 90.6
     - 107.8
     - 74.5
   * - M3 alpha
     - 1.50
     - 1.57
     - 1.41
   * - gate charge M2 (fF/um)
     - 1.45
     - 1.33
     - 1.55
   * - source share M2
     - 0.69
     - 0.71
     - 0.67
   * - segment fit error M1, M2, M3 (% rms)
     - 3.8, 1.5, 3.5
     - 3.1, 1.5, 2.6
     - 5.4, 1.7, 5.2
   * - MS_START trip (mV)
     - 834
     - 1002
     - 668
   * - MS_START delay (ns)
     - 1.67
     - 1.65
     - 1.77
   * - MS_END trip (mV)
     - 1409
     - 1158
     - 1642
   * - MS_END delay (ns)
     - 1.62
     - 1.49
     - 1.87
   * - fitted trip gap (mV)
     - 575
     - 155
     - 974
   * - hysteresis MS_START, MS_END (mV)
     - 136, 94
     - 110, 89
     - 270, 84
   * - M1 time limit (ns)
     - 6.35
     - 8.92
     - 5.37
   * - latch delay (ns)
     - 0.27
     - 0.38
     - 0.17
   * - g1 fall: lag (ns), dead band (V/ns)
     - 0.12, 0.54
     - 0.20, 0.41
     - 0.10, 0.69
   * - g1 fall in band: slope (V/ns), tau (ns)
     - 1.02, 3.48
     - 0.77, 3.10
     - 1.35, 3.58
   * - vbp_nl fall: lag (ns), dead band (V/ns)
     - 0.02, 1.42
     - 0.05, 0.83
     - 0.02, 1.97
   * - vbp_nl fall in band: slope (V/ns), tau (ns)
     - 0.51, 0.87
     - 0.50, 0.84
     - 0.51, 0.76
   * - vbp_nl settled (V)
     - 0.634
     - 0.338
     - 0.928
   * - g3 fall in band: slope (V/ns), tau (ns)
     - 0.119, 6.52
     - 0.114, 5.38
     - 0.109, 6.76
   * - start transient: net charge (fC), delay after det_en (ps)
     - 63, 65
     - -4, 190
     - 114, 54
   * - domain c0 (pF)
     - 20.05
     - 22.46
     - 17.73
   * - domain running charge per edge (fC)
     - 7.46
     - 6.30
     - 6.86
   * - domain idle charge per edge (fC)
     - 49.3
     - 41.6
     - 58.8
   * - clock input (fF)
     - 1.65
     - 1.50
     - 1.76

Running the bench
-----------------

``signoff sim signoff/artrise.toml model --corner tt -j 1`` took 3.5 minutes alone and 4 to 5 minutes
beside one other run. About 2.5 minutes of that is the transistor wake, 1.5 minutes the four block benches
and a few seconds the model itself. The bench also prints the fitted trip points, delays and hysteresis,
and the row model_trip_gap holds the fitted gap to the specification's 100 mV. The planted fault
``bias_ref2_sink_fingers`` gives the REF2 sink four fingers instead of one. Run on a patched copy at ss, the
fitted gap fell from 155.2 mV to 93.3 mV and model_trip_gap failed, while model_agreement still held
(19.1%).

Limits of the model
-------------------

The model has no mismatch and no noise. The domain's switching is an average charge per edge, so the PRBS
pattern is not simulated and the model never checks that the domain works. The drivers' gate ramps are
fitted at the corner's supply and temperature only, so a sweep of supply or temperature fits the blocks
again at each point.
