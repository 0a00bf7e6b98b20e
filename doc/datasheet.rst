Hoyvec
======

2.4 GHz active vector-modulator phase shifter for one element of a SKY130
phased-array receiver

1. Description
--------------

Hoyvec takes the signal of one antenna element at 2.40 to 2.48 GHz, amplifies
it and turns its phase to one of eight states 45 degrees apart, at two gain
levels, before it reaches a downconversion mixer. A coil-less
resistive-feedback LNA drives a two-stage RC polyphase filter, which splits
the signal into I and Q. Two Gilbert-cell VGAs weight I and Q, and their
currents sum in one shared resistive load. Each VGA is built of 15 unit
slices on its four code bits (1, 2, 4 and 8 slices), so every conducting
slice runs at the same current density. A cascode output stage drives the
mixer input, and a beta multiplier with start-up biases every block. Codes
and signs are pins, and there is no on-chip logic.

At typical conditions the gain is 19.0 dB, the noise figure 7.4 dB, the
input 1 dB compression point -17.7 dBm and the supply power 43.3 mW. The
RMS phase error over the eight states is 0.6 degrees before any
calibration.

::

   RFIN_P/N --> LNA --> PPF --+-- I --> VGA I (slices 1, 2, 4, 8) --+
                              |                                     +--> SUM --> OUT --> RFOUT_P/N
                              +-- Q --> VGA Q (slices 1, 2, 4, 8) --+   (shared     (cascode,
                                                                         R load)     R load)
   BIAS (beta multiplier and start-up) --> reference currents and common-mode voltages

2. Pins
-------

The top-level subcircuit ``hoyvec`` (``circuits/hoyvec.spice``) has the
pins below, in this order.

==================  =========  ==================================================
Pin                 Direction  Function
==================  =========  ==================================================
VDD, VSS            supply     1.71 to 1.89 V
RFIN_P, RFIN_N      input      RF input from a 100 ohm differential source, AC-coupled inside
RFOUT_P, RFOUT_N    output     RF output into the mixer input, about 1.2 V common mode
I_B0 to I_B3        input      I code, binary, I_B3 most significant
I_SGN, I_SGN_B      input      I sign, true and complement
Q_B0 to Q_B3        input      Q code
Q_SGN, Q_SGN_B      input      Q sign, true and complement
==================  =========  ==================================================

Control pins swing between VSS and VDD. Each is decoupled inside by a
2 pF MIM capacitor, so a driver with 500 ohm of output resistance settles
within a few nanoseconds.

3. Code table
-------------

The phase of a state is atan2(Q weight, I weight), with Q leading I by 90
degrees. The table below is the one fixed code table, and every figure in
this datasheet is taken with it, before any per-part calibration. The sign
pins of a VGA at code 0 keep their previous value.

=====  ===========  ============  ============  ===============
State  Phase (deg)  I, max gain   Q, max gain   I, Q, min gain
=====  ===========  ============  ============  ===============
0      0            +15           +0            3, 0
1      45           +11           +11           2, 2
2      90           +0            +15           0, 3
3      135          -11           +11           2, 2
4      180          -15           +0            3, 0
5      225          -11           -11           2, 2
6      270          +0            -15           0, 3
7      315          +11           -11           2, 2
=====  ===========  ============  ============  ===============

4. Electrical characteristics
-----------------------------

4.1 Conditions
~~~~~~~~~~~~~~

The corners are tt (1.8 V, 27 C), ss (1.71 V, -40 C, resistors and
capacitors high) and ff (1.89 V, 85 C, resistors and capacitors low). The
source is 100 ohm differential, and the load is the mixer input model
(100 fF of MIM from each output to VSS and 1 kohm across the outputs). Gain
is referred to half the source EMF. Typical values are at tt, and minimum
and maximum values are the least and greatest of tt, ss and ff.

Every figure is marked with its source. "Extracted core" means that the VM
core is simulated from its extracted layout (capacitance only) and the other
four blocks from their schematic netlists, which is how every transistor
figure here was made. signoff's own tables call these figures schematic,
because four of the five blocks are not drawn. "Model" means the Verilog-A
model of section 6. The runs are ``runs/signoff.md`` (``make record``, the
sign-off run), ``runs/crossings.md`` (``make crossings``, settling and power
at the three corners, and the crossed corners) and ``runs/band.csv``
(``make band``).

4.2 Table
~~~~~~~~~

The characteristics at the three corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 7 35

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Gain, worst state, 2.40 to 2.48 GHz, max gain
     - 18.05
     - 18.99
     - 18.99
     - dB
     - extracted core, ``runs/signoff.md``; min at ff
   * - Gain, best state, 2.40 to 2.48 GHz, max gain
     - 19.11
     - 19.97
     - 19.97
     - dB
     - extracted core, ``runs/band.csv``
   * - RMS phase error over the eight states
     -
     - 0.59
     - 1.31
     - deg
     - extracted core, ``runs/signoff.md``; max at ff
   * - RMS phase error, 30 mismatch samples at tt
     -
     -
     - 0.90
     - deg
     - extracted core, ``runs/signoff.md``
   * - RMS gain error over the eight states
     -
     - 0.28
     - 0.32
     - dB
     - extracted core, ``runs/signoff.md``
   * - Gain control range, every state
     - 12.61
     - 12.72
     -
     - dB
     - extracted core, ``runs/signoff.md``
   * - Phase change from max to min gain, every state
     -
     - 4.2
     - 4.5
     - deg
     - extracted core, ``runs/band.csv``
   * - Input 1 dB compression, max gain
     - -20.11
     - -17.72
     - -16.07
     - dBm
     - extracted core, ``runs/signoff.md``; min at ss
   * - Input IP3, two tones at 2.43 and 2.45 GHz
     -
     - -7.71
     -
     - dBm
     - extracted core, ``runs/signoff.md``, tt only
   * - Noise figure at 2.44 GHz, max gain
     - 6.91
     - 7.39
     - 7.80
     - dB
     - extracted core, ``runs/signoff.md``; max at ff
   * - S11 across the band
     -
     - -7.05
     - -5.89
     - dB
     - extracted core, ``runs/signoff.md``; max at ss
   * - Supply power, state 1, max gain
     - 28.4
     - 43.3
     - 63.4
     - mW
     - extracted core, ``runs/crossings.md``; min at ss, max at ff
   * - Settling time after a code change, slowest setting
     - 8.26
     - 9.50
     - 10.74
     - ns
     - extracted core, ``runs/crossings.md``; min at ff, max at ss
   * - Gain and phase 10 ns after a code change, against ac
     -
     - 0.105, 0.08
     - 0.157, 0.27
     - dB, deg
     - extracted core, ``runs/signoff.md`` (tt), ``runs/crossings.md`` (ss, ff)
   * - LNA loop modulus margin, min of \|1 + T\|
     - 0.916
     - 0.920
     -
     -
     - extracted core, ``runs/signoff.md``
   * - Bias start-up, cold over forced start
     - 1.000
     - 1.000
     - 1.000
     -
     - schematic, ``runs/signoff.md``
   * - Model phase agreement, eight states
     -
     - 0.45
     - 0.58
     - deg
     - model against extracted core, ``runs/signoff.md``

The supply power rises with temperature and falls with resistance, because
the constant-gm bias sets every current through a resistor of the beta
multiplier. Only the power at tt is bound by the specification (45 mW).
Settling is measured on the settling bench, which holds each of the 16
settings for 40 ns after a change of 11 to 19 conducting slices, and takes
the time after which every one-cycle fit stays within 0.2 dB and 2 degrees
of the setting's ac value.

4.3 Gain and phase across the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below show the gain and the phase of all 16 settings from 2.40
to 2.48 GHz at the three corners, from ``runs/band.csv`` (ac bench,
extracted core). Phases are relative to setting 0 at the same frequency.
The diagonal states (1, 3, 5 and 7) sit 0.3 to 0.6 dB above the axis
states, as 11 times the square root of 2 exceeds 15 by 4%.

.. image:: band_gain.png

.. image:: band_phase.png

5. Element link budget
----------------------

One receive element is the feed from its antenna, Hoyvec and the input of a
downconversion mixer. Hoyvec drives the mixer input directly, and the load
of every bench (section 4.1) stands for that input. Hoyvec's gain in the
cascade is therefore its voltage gain into the mixer input,

   G = 20 log10(\|V(RFOUT_P) - V(RFOUT_N)\| / (Vs/2)),

where Vs is the EMF of the 100 ohm differential source. This is the gain of
section 4. The transducer gain, the power into the 1 kohm over the power
available from the source, is G + 10 log10(100 ohm / 1 kohm), which is
10 dB lower. The load's capacitors take no power.

The feed and the mixer are assumptions, and no run stands behind their
figures. The feed is a matched 0.5 dB loss. The mixer adds a noise voltage
of 5.0 nV/√Hz across its input as Hoyvec drives it, the noise of its
1 kohm included, and compresses by 1 dB at 0.8 V peak (differential) at its
input. Its noise is referred to the source through Hoyvec's voltage gain,
and its compression point through the same gain as an available input
power. Noise factors are cascaded by Friis's formula at 290 K, and
compression points are added as reciprocal powers. Every sum is referred to
the antenna port.

Hoyvec's gain, noise figure and input 1 dB compression at tt, ss and ff are
read from the recorded sign-off run (``runs/signoff.md``, ``make record``),
and come from the transistor chain with the VM core extracted. The gain is
that of the max_gain row, the worst of the eight states across the band,
so the mixer's share is not understated. The tables below are generated by
``tclsh doc/link_budget.tcl``, which stops with an error when a figure is
missing from the record.

The cascade at tt is listed below, with Hoyvec's figures read from
``runs/signoff.md`` (commit 1a7811e).

=====================  =====  ==========  ===========  =========  =======  ===========
Stage                  Gain   Noise       Compression  Sum        Sum      Sum
                       (dB)                            gain (dB)  NF (dB)  IP1dB (dBm)
=====================  =====  ==========  ===========  =========  =======  ===========
Feed, antenna to RFIN  -0.50  NF 0.50 dB               -0.50      0.50
Hoyvec, tt             18.99  NF 7.39 dB  -17.72 dBm   18.49      7.89     -17.22
Mixer input                   5.0 nV/√Hz  0.80 V peak             8.48     -18.74
=====================  =====  ==========  ===========  =========  =======  ===========

The element's figures at each locked corner are listed below.

======  ======  ==========  ======  ======  =======  =======  =======  ========
Corner  Hoyvec  Hoyvec      Hoyvec  Hoyvec  Element  Element  Element  NF added
        gain    transducer  NF      IP1dB   gain     NF       IP1dB    by mixer
        (dB)    gain (dB)   (dB)    (dBm)   (dB)     (dB)     (dBm)    (dB)
======  ======  ==========  ======  ======  =======  =======  =======  ========
tt      18.99   8.99        7.39    -17.72  18.49    8.48     -18.74   0.58
ss      18.76   8.76        6.91    -20.11  18.26    8.09     -20.51   0.68
ff      18.05   8.05        7.80    -16.07  17.55    8.96     -17.31   0.65
======  ======  ==========  ======  ======  =======  =======  =======  ========

The last column is the noise figure that the assumed mixer adds behind
Hoyvec's recorded gain. The noise power that it adds scales with the square
of the assumed noise voltage, and no mixer has been simulated.

A passive combiner of the elements after Hoyvec is not in the cascade.
Hoyvec is specified and simulated into the mixer input and not into a
matched port. Into a 100 ohm port its voltage gain would fall by about
11 dB more (output admittance of the model fitted at tt, section 6.3). A
combiner needs its own bench at its port impedance, and there is none. The
array gain of N coherent elements (10 log N, as in "THz CMOS On-Chip
Antenna Array Using Defected Ground Structure", section 2.3) is not counted
either.

6. Behavioural model
--------------------

6.1 Equations
~~~~~~~~~~~~~

The Verilog-A model ``model/hoyvec.va`` (module ``hoyvec_model``, with the
pins of ``hoyvec`` in the same order) is compiled by OpenVAF (``make
model``). Every complex gain c = (re, im) acts on a signal x and its
quadrature y, formed once from the input as y = ddt(x)/(2 pi f0), and is
exact at f0 = 2.44 GHz. Each block compresses its own input by y = x -
k x^3, with k set by the input amplitude at 1 dB compression. With n_i and
n_q the conducting slices of each path (the code magnitudes), the model
computes

* input current: i = in_g v + in_c dv/dt
* LNA: v_lna = lna v_in
* filter: g_i = ppf_i / (1 + load_ii n_i + load_iq n_q) v_lna, and g_q the
  same with ppf_q, load_qi and load_qq on j v_lna
* VGAs: s = (sign_i sum_k bit_ik vga_ik g_i + sign_q sum_k bit_qk vga_qk
  g_q) / (1 + sum_load (n_i + n_q))
* output: a Norton current out_gm s into out_g and out_c between RFOUT_P
  and RFOUT_N, with out_rcm from each output to out_vcm
* supply: idd = idd_fixed + idd_slice (n_i + n_q)

The load terms of the filter hold the pull of the conducting slices' gate
load on the filter outputs, and that of the LNA output through the filter.
The sum-load term holds the loading of the shared summing node by every
conducting quad.

6.2 Fit
~~~~~~~

The model bench (``benches/model.tcl``) fits the parameters at each corner
from two block runs, then runs the model and the chain in the eight
max-gain states and compares them. The bench wires the block runs itself,
so the top level's wiring is seen only by the chain run.

* The front-end run drives the LNA from the 100 ohm source, loaded by the
  filter, the VM core, the output stage and the mixer input. It gives the
  input admittance and the LNA gain with both codes at 0, the filter's gains
  and load terms at seven code pairs, and the LNA's compression from a
  transient at -42 and -22 dBm available.
* The back-end run drives the VM core at its gates from VCM_VM, loaded by
  the output stage and the mixer input. It gives the bit gains and the sum
  load from 18 code pairs, the output stage's Norton form from its loaded
  gain and a current injection at the output, the supply current with no
  slice and with all 30 slices conducting, and the compression of the VGA
  pairs and of the output stage from a transient at the gate level that
  the front end gives at -22 dBm.

The fit is linear least squares in complex numbers (``measure/model.tcl``,
tested by ``tests/model_fit.test``).

6.3 Parameters
~~~~~~~~~~~~~~

The parameters fitted at tt are listed below. Those of ss and ff are in
``runs/signoff.md``.

====================  ========================================  ==========================================
Parameter             Value at tt                               Meaning
====================  ========================================  ==========================================
in_g, in_c            4.753 mS, 279.8 fF                        input admittance
lna                   -3.344 + j2.967                           LNA gain, RFIN to filter input
lna_u1db              0.288 V                                   LNA input amplitude at 1 dB compression
ppf_i                 -0.3943 - j0.2823                         filter I gain with no slice conducting
ppf_q                 -0.4044 - j0.2759                         filter Q gain on j v_lna
load_ii, load_iq      0.0109 + j0.00644, 0.000168 - j0.000839   pull of the I output per I and per Q slice
load_qi, load_qq      -0.000171 + j0.000855, 0.0112 + j0.00386  pull of the Q output per I and per Q slice
vga_i0, vga_q0        -0.07749 + j0.06583, -0.07751 + j0.06581  bit 0 gain, gate to summing node
vga_i1, vga_q1        -0.1547 + j0.1313, -0.1548 + j0.1312      bit 1 gain, gate to summing node
vga_i2, vga_q2        -0.3089 + j0.2627, -0.3091 + j0.2625      bit 2 gain, gate to summing node
vga_i3, vga_q3        -0.6193 + j0.5245, -0.62 + j0.524         bit 3 gain, gate to summing node
sum_load              0.00167 + j0.00113                        summing-node pull per conducting slice
vga_u1db              0.224 V                                   gate amplitude at 1 dB compression
out_gm                0.009297 - j0.0005384                     output transconductance (S)
out_g, out_c          2.455 mS, 25.0 fF                         output admittance, differential
out_rcm, out_vcm      10 kohm, 1.197 V                          output common mode
out_u1db              0.304 V                                   summing-node amplitude at 1 dB compression
idd_fixed, idd_slice  18.31 mA, 0.261 mA                        supply current
====================  ========================================  ==========================================

6.4 Agreement
~~~~~~~~~~~~~

The model is held to the transistors on the per-state phase relative to
state 0, at 2.44 GHz and maximum gain, within 3 degrees (the
specification's limit). The agreement at each corner is listed below, with
the gain agreement and the model's input compression point beside the
compression bench's.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Phase agreement, largest of the eight states (deg)
     - 0.45
     - 0.30
     - 0.58
     - at most 3
   * - Gain agreement, largest of the eight states (dB)
     - 0.038
     - 0.027
     - 0.054
     -
   * - Input 1 dB compression, model (dBm)
     - -17.65
     - -20.00
     - -16.02
     -
   * - Input 1 dB compression, compression bench (dBm)
     - -17.72
     - -20.11
     - -16.07
     -

The figures are from ``runs/signoff.md``, whose model section also lists
the per-state phases and gains of the model and the chain. The model's
compression point comes from its own transient in states 0 and 1 at the
compression bench's levels. Each model bench run took 39 to 57 s of
ngspice analysis, of which the model itself took under a second.

The planted Q-polarity fault, in which the filter's Q outputs reach the VM
core crossed at the top level, turns the agreement to 178.0 to 178.2 degrees at
the three corners and fails the row, while the block runs cannot see it.

6.5 Constellation
~~~~~~~~~~~~~~~~~

The figure below shows the 961 signed weight pairs (-15 to 15 on I and Q)
of the model fitted at tt, with the eight states of the code table marked,
from ``runs/sweep.csv`` (``make sweep``). The square grid is turned and
bowed a little by the filter's load terms and the summing-node load.

.. image:: constellation.png

A phase can be set at a near-constant gain with any point within 0.5 dB of
the chosen gain. At the gain of state 0 (19.14 dB at tt) that band holds
176 points, and around the full circle no step between neighbours exceeds
4.46 degrees, so every phase lies within 2.23 degrees of a point. Six dB
lower the band holds 34 points, and the largest step is 19.1 degrees. The
codes of both bands are listed in ``runs/sweep.md``.

6.6 Use and limits
~~~~~~~~~~~~~~~~~~

The model is loaded with ``pre_osdi build/model/hoyvec.osdi`` (or ``osdi``
in ``.spiceinit``), and the card ``hoyvec_fit.mod`` that the model bench
writes in each corner's folder is included. It is exact at 2.44 GHz and
holds no frequency response, so its phase across the band is flat where
the transistors move by up to 1 degree. It has no noise and no settling,
and its code pins act at once. The control pins are read against half the
supply, smoothly over about 0.1 V. Level steps faster than a carrier cycle
must be avoided in a transient, because the quadrature is a derivative.

7. VM core layout
-----------------

The VM core (both VGAs with their tail DACs and the summing loads) is drawn
by ``layout/hoyvec_vm.tcl`` from the kit's device generators, with the I and
Q slices interleaved about a common centroid, and the tail units in common
centroid with dummies. It measures 15,302 um2, with no DRC error and an LVS
match (``runs/signoff.md``, configuration ``hoyvec_vm``). Its own row, the
gain from the filter to the summing nodes at I code 15, is 3.21 to 3.78 dB
on the extracted layout against 2.5 dB. The figure below is made by
``layout/plot.py``.

.. image:: hoyvec_vm_layout.png

8. Not met
----------

Every row of the specification is met at tt, ss and ff. The figures below
miss their limit, and stand in ``signoff/pending`` or as stretch rows.

.. list-table::
   :header-rows: 1
   :widths: 26 12 26 36

   * - Figure
     - Limit
     - Best figure
     - Reason
   * - Noise figure at 2.44 GHz, at crossings of 85 C
     - at most 8 dB
     - 9.32 dB at fs, 1.71 V, 85 C, res low, and over 8 dB at five of the
       nine crossings (``runs/crossings.md``)
     - The noise temperature and the bias law raise every noise term when
       hot, and only 1.7 mW is left at tt to buy it back. Three attempts
       are recorded in ``runs/noise_attempts.md``. The row is met at tt,
       ss and ff.
   * - Gain 10 ns after a code change, at two hot low-supply crossings
     - at most 0.2 dB
     - 0.40 dB at fs, 1.71 V, 85 C, res low, and 0.39 dB at ss, 1.71 V,
       85 C (``runs/crossings.md``), settled in 18.6 and 14.5 ns
     - The output stage's common mode (VCM_OUT) still takes a kick of
       about 150 mV when the summing node's level steps. A replica at
       twice the current gave 0.21 dB for 0.7 mW and was not kept. The
       row is met at tt, ss and ff.
   * - S11 across the band (stretch)
     - at most -9 dB
     - -7.05 dB at tt, -5.89 dB at ss (``runs/signoff.md``)
     - The LNA's feedback resistor was raised for the noise figure, which
       turns the match capacitive.
   * - I/Q error of the filter alone, a design-review target
     - 1.5 deg
     - 1.24 to 3.03 deg over the crossings (``runs/crossings.md``,
       ppf_load bench, with the gate loads of the first plan)
     - The filter's poles are set by its MIMs alone and move with the
       kit's RC corners. The chain's RMS phase error is 1.31 deg at ff
       and 1.78 deg at its worst crossing, against the specification's
       8 deg.

The supply power is bound at tt alone (45 mW). It is 63.4 mW at ff and
61.3 mW at the hot crossing with typical devices, which an array's supply
must carry.

The PNG figures of this datasheet are made by ``doc/plots.tcl`` (``make
plots``) from ``runs/band.csv``, ``runs/sweep.csv`` and the drawn layout.
