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
     - the VDDA current of bias, references and detectors
     - ``model_drivers.sp``: VDDA current after det_en and nl_on, with M2's gate on vbp_nl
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

The VDDA current is the settled current :math:`I_{dd}`, the boost current :math:`I_{boost}` while nl_on has
been high for less than the fitted window (again an internal ramp), and a start pulse of charge
:math:`q` that is the rate of a twice-lagged step, :math:`q\, t / \tau^2 e^{-t/\tau}`, starting a fitted
delay after det_en. The pulse matters: it is the first event on VGND in every wake.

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

The figures below are from ``signoff sim signoff/artrise.toml model --corner CORNER -j 1`` on the tree of
the commit that brought the gate drives onto the top rail (the three corners side by side). The row
model_agreement holds the VGND error to 25% at every corner.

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
     - 21.4
     - 18.8
     - 13.8
     - 26.4
     - 26.0
     - 42.4
     - 46.5
   * - ss
     - 17.9
     - 23.7
     - 24.6
     - 18.7
     - 19.0
     - 46.4
     - 46.6
   * - ff
     - 27.5
     - 25.8
     - 6.4
     - 31.2
     - 30.9
     - 42.3
     - 42.5

The transistors' wake is 4 ns longer than the model's at tt because ready rose one clock period later:
MS_END reached the synchroniser 0.7 ns after the model's, across a clock edge. At ss the model reads low, and
the margin to the row is only 0.4%. Most of the error is in the first nanoseconds of the wake, where the
transistors' bias draws its start pulse after a dip and a second bump of VDDA current that the bias part does
not have. The first version of the gate drives, which let the gate slew after a moving rail, read 19.7% at
ss, 11.3% at tt and 1.4% at ff (commit d1d41bc), but part of its VGND at ss came from the segments
conducting on the rail's ringing (see the design note on the model at 0 mA of neighbour current).

The fitted parameters follow, from the runs at d1d41bc; the change to the gate drives does not touch the fits. The segment law's error is the rms of the relative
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
     - 6.45
     - 9.08
     - 5.45
   * - latch delay (ns)
     - 0.17
     - 0.22
     - 0.09
   * - g1 fall: lag (ns), dead band (V/ns)
     - 0.22, 0.54
     - 0.36, 0.41
     - 0.18, 0.69
   * - g1 fall in band: slope (V/ns), tau (ns)
     - 1.02, 3.48
     - 0.77, 3.10
     - 1.35, 3.58
   * - vbp_nl fall: lag (ns), dead band (V/ns)
     - 0.24, 1.45
     - 0.42, 0.85
     - 0.18, 1.97
   * - vbp_nl fall in band: slope (V/ns), tau (ns)
     - 0.52, 0.86
     - 0.51, 0.84
     - 0.51, 0.76
   * - vbp_nl settled (V)
     - 0.634
     - 0.338
     - 0.928
   * - g3 fall in band: slope (V/ns), tau (ns)
     - 0.119, 6.52
     - 0.114, 5.38
     - 0.109, 6.76
   * - VDDA settled, boost (uA)
     - 77, 95
     - 74, 95
     - 86, 97
   * - boost window (ns)
     - 22.0
     - 31.0
     - 17.8
   * - start pulse (fC, ps)
     - 68, 91
     - 35, 86
     - 88, 72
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
