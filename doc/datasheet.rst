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

At typical conditions the gain is 19.8 dB, the noise figure 7.3 dB, the
input 1 dB compression point -18.7 dBm and the supply power 42.3 mW. The
RMS phase error over the eight states is 1.2 degrees before any
calibration. These figures are from the sign-off run (``runs/signoff.md``)
at tt, with every block extracted. The IP is one macro of 391.72 x
314.00 um (section 7).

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
RFOUT_P, RFOUT_N    output     RF output into the mixer input, about 1.25 V common mode at tt (VDD - 0.55 V)
I_B0 to I_B3        input      I code, binary, I_B3 most significant
I_SGN, I_SGN_B      input      I sign, true and complement
Q_B0 to Q_B3        input      Q code
Q_SGN, Q_SGN_B      input      Q sign, true and complement
==================  =========  ==================================================

The output stage's loads drop about 0.55 V at every corner, because its
current follows VDD/R (section 4.2). The model parameters fitted to the
extracted chain in ``runs/signoff.md`` put the output common mode at 1.25 V
at tt, 1.20 V at ss and 1.31 V at ff.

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

Every figure is marked with its source. "Extracted" means that every
block is simulated from its own extracted layout (capacitance only, the
fingers of each device merged) and the top-level routes as capacitors read
from the macro's extraction (section 7.1), which is how every transistor
figure of the chain here was made. signoff's own tables call these figures
configured, because the chain's configuration takes them from netlists
that the project builds. "Macro" means the macro's own flat extraction, in
its own configuration, and "layout" a drawn block alone, in its own
configuration. "Model" means the Verilog-A model of section 6. The runs are ``runs/signoff.md`` (``make record``, the
sign-off run), ``runs/crossings.md`` (``make crossings``, settling and power
at the three corners, and the crossed corners) and ``runs/band.csv``
(``make band``).

The start-up figure comes from two whole chains on the same netlists, in
state 1 at maximum gain and into the mixer input load. One chain starts
cold on a supply ramped in 10 ns or in 10 us, and the other starts from
forced bias nodes on a fixed supply. The figure is the worst ratio of cold
over forced start, 5 us after the ramp, over every output of the bias
block, the beta multiplier's own node and the supply current.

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
     - 18.74
     - 19.81
     - 20.38
     - dB
     - extracted, ``runs/signoff.md``; min at ff, max at ss
   * - Gain, best state, 2.40 to 2.48 GHz, max gain
     - 19.59
     - 20.68
     - 21.46
     - dB
     - extracted, ``runs/band.csv``; min at ff, max at ss
   * - RMS phase error over the eight states
     -
     - 1.16
     - 1.16
     - deg
     - extracted, ``runs/signoff.md``; max at tt
   * - RMS phase error, 30 mismatch samples at tt
     -
     -
     - 1.52
     - deg
     - extracted, ``runs/signoff.md``
   * - RMS gain error over the eight states
     -
     - 0.24
     - 0.29
     - dB
     - extracted, ``runs/signoff.md``; max at ss
   * - RMS phase error over the eight min-gain states
     -
     - 0.49
     - 1.07
     - deg
     - extracted, ``runs/signoff.md``; max at ss
   * - RMS gain error over the eight min-gain states
     -
     - 0.22
     - 0.25
     - dB
     - extracted, ``runs/signoff.md``; max at ss
   * - Gain control range, every state
     - 12.51
     - 12.67
     -
     - dB
     - extracted, ``runs/signoff.md``; min at ff
   * - Phase change from max to min gain, every state
     -
     - 4.0
     - 4.6
     - deg
     - extracted, ``runs/band.csv``; max at ff
   * - Input 1 dB compression, max gain
     - -20.65
     - -18.67
     - -17.11
     - dBm
     - extracted, ``runs/signoff.md``; min at ss
   * - Input IP3, two tones at 2.43 and 2.45 GHz
     -
     - -8.87
     -
     - dBm
     - extracted, ``runs/signoff.md``, tt only
   * - Noise figure at 2.44 GHz, max gain
     - 6.55
     - 7.26
     - 7.68
     - dB
     - extracted, ``runs/signoff.md``; max at ff
   * - S11 across the band
     -
     - -7.98
     - -6.77
     - dB
     - extracted, ``runs/signoff.md``; max at ss
   * - Supply power, state 1, max gain
     - 29.5
     - 42.3
     - 59.0
     - mW
     - extracted, ``runs/crossings.md``; min at ss, max at ff
   * - Supply power, state 1, max gain, 30 mismatch samples at tt
     -
     - 42.42
     - 43.96
     - mW
     - extracted, ``runs/signoff.md``; mean and worst sample, standard
       deviation 0.73 mW
   * - Settling time after a change of the settling bench, slowest setting
     - 6.20
     - 7.43
     - 8.26
     - ns
     - extracted, ``runs/crossings.md``; min at ff, max at ss
   * - Gain and phase 10 ns after a change of the settling bench, against
       ac
     -
     - 0.050, 0.10
     - 0.060, 0.45
     - dB, deg
     - extracted, ``runs/signoff.md`` (tt), ``runs/crossings.md`` (ss, ff); max at ss (gain) and ff (phase)
   * - Output common-mode step after a code change
     -
     - 161
     - 175
     - mV
     - extracted, ``runs/crossings.md``; max at ss
   * - Output common mode back within 20 mV after a code change
     -
     - 6.2
     - 6.6
     - ns
     - extracted, ``runs/crossings.md``; max at ss
   * - LNA loop modulus margin, min of \|1 + T\|
     - 0.924
     - 0.927
     -
     -
     - extracted, ``runs/signoff.md``; min at ff
   * - Bias output-current loop modulus margin, min of \|1 + T\|
     - 0.630
     - 0.641
     -
     -
     - extracted, ``runs/signoff.md``; min at ff
   * - Operating margin, smallest vds - vdsat, max and min gain
     - 133.8
     - 173.1
     -
     - mV
     - extracted, ``runs/signoff.md``; min at ss
   * - Bias start-up, cold over forced start, whole chain
     - 0.9989
     - 0.9994
     - 1.0005
     -
     - extracted, ``runs/signoff.md``; min at ss, max at ff
   * - Model phase agreement, 24 settings
     -
     - 0.47
     - 0.70
     - deg
     - model against extracted, ``runs/signoff.md``; max at ff

The operating margin is taken over every conducting transistor of the
whole chain, with its real loads, at maximum gain (state 1) and at the
lightest setting (I 3, Q 0). Only the bit switches, the off pull-ups and
the start-up devices are left out. The model row compares the model with
the chain in 24 settings: the eight max-gain states, the eight min-gain
states and eight signed code pairs outside the code table (section 6.4).

Only the power at tt is bound by the specification (45 mW). The output
stage's current follows VDD/R from a loop in the bias block, so the drop on
its loads stays near 0.55 V at every corner. Its gates sit at 0.78 VDD
(VCM_OUT), from a 35 uA poly divider decoupled by about 80 pF of nfet gate. The VM core and the LNA keep
the constant-gm law, in which every current is set through a resistor of
the beta multiplier, and their power rises with temperature and falls with
resistance. The VM core keeps that law because the VDD/R law there raised
the noise figure at ff to 8.04 dB, in a scratch run with ideal current
sources for the bias outputs that is not recorded (Hoyvec design notes,
note 1.7). The
power is 59.0 mW at ff and 56.0 mW at its worst crossing (tt, 1.8 V, 85 C,
res low, ``runs/crossings.md``). Both miss the 55 mW target that was set
for these corners (section 8).

The power row at tt also holds under mismatch. Over 30 fixed-seed samples
the supply power reaches 43.96 mW at worst (``runs/signoff.md``). The LNA
and the VM core follow the beta multiplier's reference currents, so the
bias holds their spread down: its pmos mirror and the mirror's copies have
8/2 um fingers, its nmos pair runs at a ratio of 8, and its resistor is
four segments (Hoyvec design notes, note 1.11).

Settling is measured on the settling bench, which holds each of the 16
settings for 40 ns after a change of 11 to 19 conducting slices, and takes
the time after which every one-cycle fit stays within 0.2 dB and 2 degrees
of the setting's ac value. Its changes alternate max-gain and min-gain
settings every 40 ns, so the slow bias nodes never settle and each change
moves them by part of their step.

A change into min gain from a setting held longer settles more slowly, and
at fs, 1.71 V, 85 C, res low it misses 0.2 dB at 10 ns. At ss, 1.71 V,
85 C, res high such a change comes within 0.2 dB just before 10 ns. Both
statements rest on scratch runs of the settling deck on the netlists of
``runs/signoff.md``, from state 1 and from state 5 at max gain, held from
the operating point, into min gain, which are not recorded.

A code change also steps the output common mode, which the mixer's input
sees. The VM core's total current moves with the code, so the summing
node's common mode moves, and the coupling capacitors carry the step to the
output pair's gates. The same bench takes the common mode as the offset of
one-cycle fits, and gives the largest excursion from its level at the end
of the slot and the time after which it stays within 20 mV of that level.
It fails a run whose common mode still moves at the end of a slot. The
worst crossing gives 192 mV and 7.8 ns (ff, 1.89 V, 85 C, res high).

4.3 Gain and phase across the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below show the gain and the phase of all 16 settings from 2.40
to 2.48 GHz at the three corners, from ``runs/band.csv`` (ac bench,
extracted). Phases are relative to setting 0 at the same frequency.
At every frequency of the band each diagonal state (1, 3, 5 and 7) sits
0.45 to 0.51 dB above each axis state at tt, and 0.31 to 0.73 dB above it
over the three corners, as 11 times the square root of 2 exceeds 15 by 4%.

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
and come from the transistor chain with every block extracted. The gain is that of the max_gain row, the worst of the eight
states across the band, so the mixer's share is not understated. The tables below are generated by
``tclsh doc/link_budget.tcl``, which stops with an error when a figure is
missing from the record.

The cascade at tt is listed below, with Hoyvec's figures read from
``runs/signoff.md`` (commit dc0976e).

=====================  =====  ==========  ===========  =========  =======  ===========
Stage                  Gain   Noise       Compression  Sum        Sum      Sum
                       (dB)                            gain (dB)  NF (dB)  IP1dB (dBm)
=====================  =====  ==========  ===========  =========  =======  ===========
Feed, antenna to RFIN  -0.50  NF 0.50 dB               -0.50      0.50
Hoyvec, tt             19.81  NF 7.26 dB  -18.67 dBm   19.31      7.76     -18.17
Mixer input                   5.0 nV/√Hz  0.80 V peak             8.27     -19.66
=====================  =====  ==========  ===========  =========  =======  ===========

The element's figures at each locked corner are listed below.

======  ======  ==========  ======  ======  =======  =======  =======  ========
Corner  Hoyvec  Hoyvec      Hoyvec  Hoyvec  Element  Element  Element  NF added
        gain    transducer  NF      IP1dB   gain     NF       IP1dB    by mixer
        (dB)    gain (dB)   (dB)    (dBm)   (dB)     (dB)     (dBm)    (dB)
======  ======  ==========  ======  ======  =======  =======  =======  ========
tt      19.81   9.81        7.26    -18.67  19.31    8.27     -19.66   0.50
ss      20.38   10.38       6.55    -20.65  19.88    7.57     -21.26   0.52
ff      18.74   8.74        7.68    -17.11  18.24    8.75     -18.24   0.58
======  ======  ==========  ======  ======  =======  =======  =======  ========

The last column is the noise figure that the assumed mixer adds behind
Hoyvec's recorded gain. The noise power that it adds scales with the square
of the assumed noise voltage, and no mixer has been simulated.

A passive combiner of the elements after Hoyvec is not in the cascade.
Hoyvec is specified and simulated into the mixer input and not into a
matched port. Into a 100 ohm port its voltage gain would fall by about
10.5 dB more (output admittance of the model fitted at tt, section 6.3). A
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
from two block runs, then runs the model and the chain in 24 settings and
compares them. The settings are the eight max-gain states, the eight
min-gain states and eight signed code pairs outside the code table, two a
quadrant. The off-table pairs are (13, 5), (5, 13), (-7, 9), (-12, 5),
(-9, -6), (-5, -14), (6, -10) and (14, -7) as (I, Q), and their magnitudes
are used by neither the code table nor the fit. The bench wires the block
runs itself and adds the top level's wiring on the nets that each run
holds, as ``build/top/hoyvec.spice`` gives it.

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
in_g, in_c            5.069 mS, 238.2 fF                        input admittance
lna                   -3.503 + j2.934                           LNA gain, RFIN to filter input
lna_u1db              0.286 V                                   LNA input amplitude at 1 dB compression
ppf_i                 -0.3959 - j0.2414                         filter I gain with no slice conducting
ppf_q                 -0.3982 - j0.2431                         filter Q gain on j v_lna
load_ii, load_iq      0.0108 + j0.00598, 0.000241 - j0.000814   pull of the I output per I and per Q slice
load_qi, load_qq      -0.000170 + j0.000841, 0.0108 + j0.00357  pull of the Q output per I and per Q slice
vga_i0, vga_q0        -0.08657 + j0.08947, -0.08659 + j0.08945  bit 0 gain, gate to summing node
vga_i1, vga_q1        -0.1719 + j0.1778, -0.1720 + j0.1777      bit 1 gain, gate to summing node
vga_i2, vga_q2        -0.3432 + j0.3548, -0.3434 + j0.3546      bit 2 gain, gate to summing node
vga_i3, vga_q3        -0.6877 + j0.7096, -0.6885 + j0.7091      bit 3 gain, gate to summing node
sum_load              0.00288 + j0.00139                        summing-node pull per conducting slice
vga_u1db              0.226 V                                   gate amplitude at 1 dB compression
out_gm                0.009093 - j0.0007716                     output transconductance (S)
out_g, out_c          2.453 mS, 44.2 fF                         output admittance, differential
out_rcm, out_vcm      10 kohm, 1.254 V                          output common mode
out_u1db              0.274 V                                   summing-node amplitude at 1 dB compression
idd_fixed, idd_slice  17.63 mA, 0.267 mA                        supply current
====================  ========================================  ==========================================

6.4 Agreement
~~~~~~~~~~~~~

The model is held to the transistors on the phase of each of the 24
settings relative to state 0 at maximum gain, at 2.44 GHz, within 3 degrees
(the specification's limit). The agreement at each corner is listed below,
as the worst over all 24 settings and the worst of each group, with the
gain agreement and the model's input compression point beside the
compression bench's.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Phase agreement, worst of 24 settings (deg)
     - 0.471
     - 0.334
     - 0.696
     - at most 3
   * - Phase agreement, eight max-gain states (deg)
     - 0.471
     - 0.334
     - 0.682
     -
   * - Phase agreement, eight min-gain states (deg)
     - 0.298
     - 0.139
     - 0.318
     -
   * - Phase agreement, eight off-table pairs (deg)
     - 0.356
     - 0.255
     - 0.696
     -
   * - Gain agreement, worst of 24 settings (dB)
     - 0.139
     - 0.101
     - 0.250
     -
   * - Gain agreement, eight max-gain states (dB)
     - 0.091
     - 0.093
     - 0.064
     -
   * - Gain agreement, eight min-gain states (dB)
     - 0.139
     - 0.101
     - 0.250
     -
   * - Gain agreement, eight off-table pairs (dB)
     - 0.072
     - 0.092
     - 0.069
     -
   * - Input 1 dB compression, model (dBm)
     - -18.65
     - -20.61
     - -16.71
     -
   * - Input 1 dB compression, compression bench (dBm)
     - -18.67
     - -20.65
     - -17.11
     -

The figures are from the model section of ``runs/signoff.md``, which also
lists the phase and gain of the model and the chain in every setting. The
model's compression point comes from its own transient in states 0 and 1
at the compression bench's levels. The run time of each model bench run is
not given in that record and is not restated here.

The planted Q-polarity fault, in which the filter's Q outputs reach the VM
core crossed at the top level, turns the agreement to 179.7 to 179.9
degrees at the three corners (179.7 at tt, 179.9 at ss and 179.7 at ff, in
the fault runs of the recorded sign-off run) and fails the row, while the
block runs cannot see it.

6.5 Constellation
~~~~~~~~~~~~~~~~~

The figure below shows the 961 signed weight pairs (-15 to 15 on I and Q)
of the model fitted at tt, with the eight states of the code table marked,
from ``runs/sweep.csv`` (``make sweep``). The square grid is turned and
bowed a little by the filter's load terms and the summing-node load.

.. image:: constellation.png

A phase can be set at a near-constant gain with any point within 0.5 dB of
the chosen gain. At the gain of state 0 (20.03 dB at tt) that band holds
182 points, and around the full circle no step between neighbours exceeds
4.47 degrees, so every phase lies within 2.24 degrees of a point. Six dB
lower the band holds 34 points, and the largest step is 19.3 degrees. The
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

7. Layout
---------

The IP is one macro, ``hoyvec``, 391.72 x 314.00 um (123,000 um2). Each of
the five blocks is drawn by its own Magic Tcl script from the kit's device
generators, and ``layout/hoyvec.tcl`` places them with the twelve
control-pin MIMs and wires them. Every block and the macro pass their own
configurations with no DRC error and an LVS match (``runs/signoff.md``).
The chain is simulated from each block's own extraction, capacitance only,
with the fingers of each device merged (``make extract``), and the
top-level routes come in as capacitors read from the macro's extraction
(section 7.1). The macro's own flat extraction, simulated in its own
configuration, gives a maximum gain and an RMS phase error within 0.03 dB
and 0.01 degrees of the chain's at tt, ss and ff. The areas below are
signoff's figures of each outline.

.. list-table::
   :header-rows: 1
   :widths: 12 24 10 54

   * - Block
     - Script
     - Area (um2)
     - Own row, worst of tt, ss and ff
   * - Macro
     - ``layout/hoyvec.tcl``
     - 123,000
     - maximum gain 18.71 dB (at least 8), RMS phase error
       1.16 deg (at most 8), on the macro's flat extraction
   * - VM core
     - ``layout/hoyvec_vm.tcl``
     - 15,302
     - gain 5.05 dB (at least 2.5), I-to-Q coupling 0.068 fF (at most 1)
   * - LNA
     - ``layout/hoyvec_lna.tcl``
     - 12,452
     - gain into the filter 15.43 dB (at least 14.29)
   * - Filter
     - ``layout/hoyvec_ppf.tcl``
     - 11,093
     - I/Q phase error 2.29 deg (target 1.5, missed at ss), I/Q gain
       error 0.003 dB (at most 0.3)
   * - Output stage
     - ``layout/hoyvec_out.tcl``
     - 4,249
     - gain from the summing nodes into the mixer input 6.36 dB (at
       least 5.88)
   * - Bias
     - ``layout/hoyvec_bias.tcl``
     - 34,103
     - start-up ratio, 10 ns and 10 us ramps, 0.993 to 1.005 (0.95 to 1.05)

7.1 Macro
~~~~~~~~~

The LNA sits at the bottom of the macro on the axis of the filter, which
stands over it, and the VM core stands over the filter with its input
risers over the filter's outputs. The output stage is turned a quarter
beside the VM core, with its inputs facing the core's summing buses and
its axis on theirs, so the two summing routes are mirror images. The bias
stands at the right on the lower edge, with its outputs facing a channel
where each reference has its own track. The twelve 2 pF control-pin MIMs
stand in two columns on either side of the bundle of control risers that
leaves the VM core's lower left corner. The supplies run in metal 4 and
metal 5 to every block's own strap or rail.

The RF routes are short and paired. The LNA's outputs cross a 6 um gap to
the filter's inputs in metal 4 as mirror images. The filter gives its
outputs in the order IP, QP, QN, IN and the VM core takes them as IP, IN,
QP, QN about a ground riser, so IN crosses the Q pair in the 8 um gap
between them and the four routes differ by a few micrometres. The
extraction gives each RF net of the top level the capacitance below,
beyond what its blocks' own extractions hold, from ``build/top/hoyvec.spice``
at the commit of ``runs/signoff.md``.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Nets
     - Top-level capacitance (fF)
     - Route
   * - LNA_P, LNA_N
     - 3.5, 3.7
     - LNA outputs to filter inputs, mirror images
   * - IP, IN, QP, QN
     - 5.5, 5.5, 4.9, 4.1
     - filter outputs to the VM core's input risers; IP-QP 0.45, IN-QN
       0.23, IP-QN 0.01 and IN-QP 0.45 fF, a net I-to-Q coupling of 0.22 fF
       on the differential signals as the VM core's own row counts it
   * - SUMP, SUMN
     - 3.0, 4.1
     - summing buses to the output stage, mirror images; SUMN has 1.1 fF
       more to VDD
   * - RFOUT_P, RFOUT_N
     - 7.0, 5.9
     - output stage to the upper edge; RFOUT_P's route is 21 um longer
   * - control pins
     - 124 to 142 each
     - 200 um metal 3 lines 0.8 um apart, beside 2 pF each

Every pin is on metal that reaches the lower or upper edge, and the LEF
written by Magic gives its whole net as the pin's shapes. The positions
below are from the macro's lower left corner, as in the LEF.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 50

   * - Pin
     - Edge
     - Metal
     - x (um)
   * - Q_SGN_B, Q_SGN, I_SGN_B, I_SGN, Q_B3, Q_B2, Q_B1, Q_B0, I_B3,
       I_B2, I_B1, I_B0
     - lower
     - 3
     - 37.32 to 46.12, one every 0.80 in that order
   * - VSS
     - lower
     - 5
     - 84.19 (also reached at 1.25 and at 390.22)
   * - VDD
     - lower
     - 4
     - 95.72
   * - RFIN_P, RFIN_N
     - lower
     - 5
     - 106.65, 244.79
   * - RFOUT_P, RFOUT_N
     - upper
     - 4
     - 266.22, 270.22

.. image:: hoyvec_pins.png

.. image:: hoyvec_layout.png

The macro has the views below. Built views come from the committed sources
with the make target named.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - View
     - File
     - Made by
   * - Schematic
     - ``circuits/hoyvec.spice``, which includes its five blocks
     - committed
   * - GDS
     - ``build/layout/hoyvec.gds``
     - ``make layout``
   * - LEF
     - ``build/layout/hoyvec.lef``
     - ``make layout``, Magic's ``lef write``
   * - Extracted netlist
     - ``build/extracted_merged/hoyvec.spice``, flat, capacitance only,
       fingers merged
     - ``make extract``
   * - Top level of the benches
     - ``build/top/hoyvec.spice``, the schematic's top level with the
       top-level wiring as capacitors
     - ``make extract``, ``benches/top.tcl``
   * - Model
     - ``model/hoyvec.va``, compiled to ``build/model/hoyvec.osdi``
     - ``make model``

7.2 VM core
~~~~~~~~~~~

The VM core (both VGAs with their tail DACs and the summing loads) has the
I and Q slices interleaved about a common centroid, and the tail units in
common centroid with dummies. Each summing load is two 294 ohm poly legs a
side, which interdigitate. The two I input buses trade tracks where each
row's I slices meet its Q slices, so each Q bus runs beside IP and beside
IN for about the same length, and the net I-to-Q coupling on the
differential signals is 0.068 fF.

.. image:: hoyvec_vm_layout.png

7.3 LNA
~~~~~~~

Each LNA half is one strip with its nmos under its pmos, and the N half is
the mirror image of the P half. The halves share no tail, so their
matching sets no common-mode rejection, and they are not interleaved. The
drain stripes run straight from one row to the other, so each output
carries 43 fF of extracted capacitance, 0.03 fF of it to the other output.
The input and level-shift MIMs have their bottom plates on the input and
gate sides.

.. image:: hoyvec_lna_layout.png

7.4 Filter
~~~~~~~~~~

Each filter stage is one row of resistors with a dummy at both ends and
between every two resistors, with two MIMs a side split by a grounded wall.
The P half is on the left and the N half is its mirror image, and the four
outputs leave on the top edge (IP, QP, QN, IN) with equal routes. The input
coupling MIMs are 2 x 2 arrays with their bottom plates on the LNA side.
Magic's extraction counts 4.7% more capacitance across every MIM, which
moves both poles down by about 5% and the I/Q phase error to 0.09, 2.29
and 1.46 degrees at tt, ss and ff, against 0.01, 1.70 and 2.21 degrees on
the schematic.

.. image:: hoyvec_ppf_layout.png

7.5 Output stage
~~~~~~~~~~~~~~~~

The output stage is mirror-symmetric, the P side on the left. The loads
are two 2.85 um legs a side, interdigitated in one row with a dummy at each
end. The cascodes stand under them, and under those the input pair as
two-finger units in the order A B B A, three times, with a dummy at each
end, then the tail in three rows of 40 fingers with its mirror diode beside
the middle row. The coupling MIMs stand in the lower corners with their
bottom plates on the gate buses, as the schematic assumes. The merged
extraction loads OUTP and OUTN with 28.1 and 27.5 fF and the summing nodes
with 47.1 and 47.0 fF.

.. image:: hoyvec_out_layout.png

7.6 Bias
~~~~~~~~

The beta multiplier's nmos pair (1 to 8) is one common-centroid row with
dummies, and the pmos mirror with its outputs is one 4 x 12 array with
dummies in which every device's centroid is the array's centre. The
mirror and its copies to the LNA, the VM core and the VCM_VM replica have
8/2 um fingers. The output-current loop's two devices in the same array
keep the 4/1 um fingers of the nmos pair and the error amplifier, whose
pair is drawn A B B A. A tap follows every third unit of the pmos rows
and every fifth of the nmos pair's row. The bias resistor RB is four
segments, two series pairs in parallel. The start-up devices stand beside
the arrays. The VCM_VM replica and the helper diode on IB_VM copy devices
of the VM core, which is another block, so they are drawn at the copied
devices' finger size and orientation instead of beside them. The 80 pF of
nfet gate on VCM_OUT is 60 identical devices in six columns, with a
substrate tap in every gap between columns.

.. image:: hoyvec_bias_layout.png

8. Not met
----------

Every row of the specification is met at tt, ss and ff. The figures below
miss their limit or target. They stand in ``signoff/pending``, as a
stretch row or as a target of the design review.

.. list-table::
   :header-rows: 1
   :widths: 26 12 26 36

   * - Figure
     - Limit
     - Best figure
     - Reason
   * - Noise figure at 2.44 GHz, at crossings of 85 C
     - at most 8 dB
     - 8.95 dB at ss, 1.71 V, 85 C, res high (``runs/crossings.md``).
       The figure is over 8 dB at 85 C with tt and ss transistors at both
       ends of the supply range and with ff at 1.71 V; besides the
       crossings of ``runs/crossings.md`` it fails at tt, 1.71 V; tt,
       1.89 V; and ss, 1.89 V.
     - The later stages lose 2 dB of gain there and the noise temperature
       is 20% higher, so the VM core and the output stage refer 4.3 of the
       6.8 of excess noise factor. Meeting 8 dB needs about 12 mW more at
       tt (``runs/noise_attempts.md`` section 6), where about 1 mW is left
       over the 30 mismatch samples (43.96 mW at worst).
       Three attempts are recorded in section 5, and the best of them
       reached 8.88 dB at that crossing with the front end still schematic.
       The row is met at tt, ss and ff.
   * - Noise figure at 2.44 GHz at ff, a target
     - 7.5 dB
     - 7.68 dB (``runs/signoff.md``)
     - The target was set to leave room for drawing the blocks. The bias
       that holds the supply power under mismatch (Hoyvec design notes,
       note 1.11) moved the figure from 7.61 to 7.68 dB, and the row's
       8 dB is met.
   * - Supply power at ff and at the crossings, a target
     - 55 mW
     - 59.0 mW at ff, and 56.0 mW at tt, 1.8 V, 85 C, res low, the one
       crossing over the target (``runs/crossings.md``)
     - The VM core and the LNA keep the constant-gm law (section 4.2). Only
       tt is bound, at 42.3 mW, and 43.96 mW at worst over 30 mismatch
       samples, against 45 mW.
   * - Operating margin at fs, 1.71 V, 85 C, res low
     - at least 100 mV
     - 76 mV (``runs/crossings.md``)
     - The tail of the bias block's error amplifier (76 mV) and the VM
       pairs (79 mV) are the thinnest there. The row is met at tt, ss and
       ff, with 134 mV at ss.
   * - S11 across the band (stretch)
     - at most -9 dB
     - -7.98 dB at tt, -6.77 dB at ss (``runs/signoff.md``), and -6.19 dB
       at ss, 1.71 V, 85 C, res high (``runs/crossings.md``)
     - The LNA's feedback resistor was raised for the noise figure, which
       turns the match capacitive.
   * - I/Q phase error of the drawn filter alone, a design-review target
     - 1.5 deg
     - 2.29 deg at ss (``runs/signoff.md``, configuration hoyvec_ppf)
     - The specification places the poles at the band edges, and the
       kit's RC corners move them out of the band. The chain's RMS phase
       error is 1.16 deg or less at tt, ss and ff and 1.17 deg at its worst
       crossing, against the specification's 8 deg.

The PNG figures of this datasheet are made by ``doc/plots.tcl`` (``make
plots``) from ``runs/band.csv``, ``runs/sweep.csv``, the drawn layouts and
the macro's LEF.
