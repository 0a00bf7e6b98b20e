Hoyvec plan review
==================

1. Findings
-----------

The plan of the chain was reviewed before design work began. Each finding
below is a failing case worked by hand against the plan, with its severity,
the fix taken into the plan, and the run of this project that covers it.
Results are from the signoff run recorded in ``runs/signoff.md``, with the
VM core extracted and the other blocks from their schematics, and from
``signoff sim`` runs of the design-review benches (lna_ppf, ppf_load and
vm_op), which hold only undrawn blocks and run on the schematics. The first
cut's results are in ``runs/signoff_first_cut.md``.

The findings and their status are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR-1
     - Noise referred to half the EMF instead of the EMF put the noise
       figure at 7.7 to 9.0 dB.
     - high
     - Budget F - 1 per block at the EMF, raise the VGA gates about 4 dB
       over the EMF, double the VGA gm at half R_SUM, mixer-model resistor
       noiseless.
     - noise bench with its contribution list: 7.39 dB at tt, 6.91 dB at
       ss, 7.80 dB at ff, after three attempts (R3-1). The gates sit 4.0 dB
       over the EMF at tt, and F - 1 at ff in state 1 is 1.28 (LNA), 0.98
       (filter), 1.86 (VM), 0.69 (output).
   * - DR-2
     - The LNA was budgeted unloaded, which gave 8 to 9 dB and S11 of
       about -8 dB.
     - high
     - Filter at about 320 ohm and 0.2 pF, LNA at 6 mA a side, sized with
       its real load.
     - lna_ppf bench at tt: LNA 15.4 dB, gate 10.0 dB over half the EMF.
       ac bench: S11 -7.0 dB (tt), -5.9 dB (ss), -8.3 dB (ff), given up
       for the noise figure (R3-4).
   * - DR-3
     - A quad shared by all bits puts a pole that moves with code, and the
       min-gain settings fall 17 to 25 degrees behind.
     - high
     - Every bit is a complete binary-weighted Gilbert slice on the shared
       load.
     - chain bench: 16 settings in place at tt, ss and ff. ac bench:
       4.2 degrees of phase change between the gain levels at tt.
   * - DR-4
     - Constant-gm bias spreads overdrives by 2.4 times, which put the
       input pair in triode at ff.
     - high
     - Tail Vdsat at most 0.1 V and switch drop at most 30 mV at ss,
       VCM_VM from a slice replica.
     - vm_op bench with hoyvec_bias at tt, ss and ff: smallest margins
       120 mV (tail, ss), 294 mV (pair, ff), 306 mV (quad, ff); switch
       drop 11.6 mV at ss. At the crossings (``runs/crossings.md``) the
       smallest are 111 mV (tail) and 51 mV (pair), both at fs, 1.71 V,
       85 C, res low (after PR-3), and the switch drops 40 mV there.
   * - DR-5
     - The same bias law moves a -20 dBm IP1dB to -24.2 dBm at ss.
     - medium
     - At least 0.12 V of overdrive at ss in the VGA pairs and the output
       stage.
     - compression bench: -20.1 dBm at ss, -17.7 dBm at tt.
   * - DR-6
     - The LNA's loops lie inside one cell, so a plain deck cannot insert
       Tian's probes.
     - high
     - A command bench that reads the LNA from the sign-off netlist and
       inserts the probes at each feedback resistor's gate.
     - stability bench: modulus margin 0.916 to 0.925, with the real
       filter, VM core and output stage as load (R3-3). Differential T at
       100 MHz is 5.67 at -73.5 degrees at tt. The hand value of about 8.7
       at -60 degrees was worked for the first cut's 370 ohm feedback
       resistor and leaves out the device capacitances, so it is no longer
       a close check.
   * - DR-7
     - Counting the gate load in the filter's capacitance put it 20% off
       centre, with 4.6 degrees of I/Q error at ff.
     - medium
     - Poles from the MIMs alone, gate load as a shunt at the second stage,
       target under 1.5 degrees and 0.3 dB at ss and ff.
     - ppf_load bench with gate loads of codes 0, 11 and 15: 1.24 (tt),
       1.70 (ss) and 2.21 (ff) degrees, at most 0.20 dB. Open against the
       1.5 degree target, because the poles stay at 2.40 and 2.48 GHz.
       The chain's RMS phase error is 1.31 degrees or less.
   * - DR-8
     - About 68 runs at a 2-minute cap made 136 core-minutes.
     - medium
     - A CPU budget for each bench, at most 60 core-minutes in all.
     - ngspice analysis time from each run log, listed in section 2. The
       chain's runs took 26 core-minutes of analysis with the VM core
       extracted.
   * - DR-9
     - A 20 ns coupling into the output stage needs 100 ns to settle after
       a code change.
     - medium
     - Coupling time constant at most 2 ns, settling within 10 ns.
     - Coupling of 1.3 kohm and 1 pF. The settling bench found slower
       nodes behind it (R3-2). Every setting is within 0.105 dB and 0.082
       degrees of its ac value 10 ns after a change at tt, and settles in
       9.5 ns. chain bench: 16 settings in place at every corner after a
       fixed 10 ns.

2. Run time
-----------

Each bench's ngspice analysis time was read from its run log (``Total
analysis time``) in the signoff run of ``.ci/run`` on a clean clone of
commit 34b1367, with every block simulated from its merged-finger
extraction and eight runs sharing eight cores. The times are listed
against the plan's budgets below. A run's time is the sum over its ngspice
runs, so the model bench's is that of its front-end, back-end, chain and
model runs, and the model alone takes under a second. The compression,
chain and settling runs are over their budgets, because the extracted VM
core adds about 2,000 wiring capacitors to its 280 devices. On the
per-finger netlist that signoff extracts by itself they ran four to ten
times longer, and the settling run did not finish in signoff's 30 minutes,
so the project simulates its own extraction with the fingers of each
device merged (``layout/extract.tcl``). The start-up bench starts two whole
chains, and the stability bench also breaks the bias block's current loop,
so both are over their budgets too. The three benches of the output
stage, the bias and the macro have no budget in the plan.

==========================  ========  =============  =============
Bench                       Runs      Seconds a run  Budget (s)
==========================  ========  =============  =============
ac                          3 + 30    8.1 to 15.6    15
noise                       3         1.4 to 2.0     10
compression                 3         94 to 108      60
power                       1 + 30    6.9 to 8.7     10
iip3                        1         97             120
chain                       3         116 to 122     90
settling                    1         331            180
stability                   3         13 to 15       10
startup                     6         9.6 to 24.5    10
model                       3         37 to 52       90
margin                      3         0.8 to 1.8     none
out_gain (output stage)     3         0.2            none
bias_startup (bias)         6         6.6 to 14.3    none
ac (macro, flat)            3         10.3 to 13.5   none
==========================  ========  =============  =============

That ``.ci/run``, with the copy of the shared documents beside the clone,
took 15 min 15 s of wall time and 53.2 CPU-minutes (3,111 s user and 83 s
system) on eight cores, with nothing else running. It signs off seven
configurations: the chain, the five drawn blocks and the macro. ``make
crossings`` took 1,532 s of wall time on at most eight cores
(``runs/crossings.md``).

3. Second review
----------------

Two more cases came from a second reading of the plan. Both held for the
plan as written, and neither was simulated in its failing form here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R2-1
     - Settings changed by alterparam and reset could draw new mismatch for
       each setting, so one sample would mix several chips and average a
       bad part away.
     - high
     - The ac bench changes settings by alter on the pin sources and never
       resets. Setting 0 is run again after the other 15 and must match.
     - Row one_draw_per_sample: no change in any of the 30 samples.
   * - R2-2
     - With 0.12 V of overdrive the output pair alone compresses at about
       -25.7 dBm at ss, and a bench whose reference level is already
       compressed would hide it.
     - high
     - Output pair at 0.22 V of effective overdrive at ss. The compression
       reference lies at -40 dBm, and the measurement refuses one above
       -39 dBm.
     - compression bench: -20.3 dBm at ss. Row compression_reference:
       16 dB under the limit.

4. Review of the first cut
--------------------------

The first-cut chain was reviewed by reading its circuits and benches and by
running its benches at the locked corners and at five crossings. The
findings and what became of them are listed below. Results are from the
runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R3-1
     - Noise figure 8.31 dB at tt and 8.99 dB at ff, 10.24 dB slow and
       hot. The output pair referred almost as much as the VM core.
     - high
     - Per-block budget first, then the output stage at twice the current,
       a larger LNA feedback resistor and pmos, and a higher-impedance
       second filter stage. One attempt, recorded in
       ``runs/noise_attempts.md``.
     - noise bench: 7.39 dB at tt, 6.91 dB at ss and 7.80 dB at ff with
       the VM core extracted (``runs/signoff.md``). The third attempt was
       needed because the drawn core's wiring added 0.6 dB at ff.
   * - R3-2
     - A slow tail after a code change: the tail-mirror gate IB_VM and the
       output-stage gate common mode through VCM_OUT.
     - high
     - IB_VM at 200 uA into a diode four times wider, VCM_OUT from a
       replica at 400 uA with no decoupling capacitor, and a pfet that
       holds the source of every off slice at VDD (the third cause,
       found while fixing the first two).
     - Own rows settling_gain and settling_phase on the settling bench,
       40 ns slots after changes of 11 to 19 units: 0.105 dB and 0.082
       degrees at tt with the VM core extracted, every setting settled in
       9.5 ns. The README states 10 ns.
   * - R3-3
     - The stability bench loaded the LNA with MIM stand-ins.
     - medium
     - The bench copies the top level with the real filter, VM core,
       output stage and mixer model, at codes 0/0 and 15/15, both loops.
     - stability bench: 0.916 to 0.925 at the locked corners, common mode
       at code 15 worst. The gate load moves it by at most 0.002.
   * - R3-4
     - S11 (stretch) -8.4 dB at ss and -7.7 dB slow and hot.
     - low
     - None. The noise work took the match further away, because the
       feedback resistor that sets it also sets the gain at the VGA gates.
     - ac bench, s11_db: -7.0 dB at tt, -5.9 dB at ss, -8.3 dB at ff.
   * - R3-5
     - Supply power holds at tt only, and an integrator needs the maximum.
     - low
     - Power stated at every corner and crossing.
     - power bench at every corner and crossing, ``runs/crossings.md``:
       43.3 mW at tt, 28.4 mW at ss, 63.4 mW at ff, and 39.6 to 61.3 mW
       at the crossings. The README states the largest.

5. Review of the changed plan
-----------------------------

The changes above were reviewed against the specification by a reviewer
who had no part in them and who had the requirements, the plan and a list
of the changes. The reviewer ran the project's benches on a copy at the
locked corners and at nine crossings of 85 C. Every finding is listed
below with what became of it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - PR-1
     - Noise figure over 8 dB at most 85 C crossings: 8.29 dB at tt,
       1.8 V, res low; 8.89 dB slow and hot; 9.63 dB at fs, 1.71 V, res
       low. The budget was set at ff, and only ff at 1.89 V stays under
       8 dB at 85 C.
     - high
     - In part. The lower VCM_VM of PR-3 took 0.3 to 1.0 dB off these
       crossings on the schematic, and the locked corners meet the row.
       The rest needs more gain ahead of the VM core or more gm without
       more current, because 1.7 mW is left at tt.
     - ``runs/crossings.md`` (crossings tt_hot and fs_low_supply added).
       Listed in ``signoff/pending``. With the VM core extracted: 8.43 dB
       (tt, 85 C), 8.29 dB (ff, 1.71 V), 8.04 dB (ff, res high), 9.18 dB
       slow and hot and 9.32 dB (fs, 1.71 V, 85 C).
   * - PR-2
     - Settling at the slow and hot crossing: 0.37 dB 10 ns after a
       change, 14.5 ns to settle, because VCM_OUT still takes a 150 mV
       kick.
     - medium
     - None in this change. The settling rows hold at tt, where they are
       stated. A follower on VCM_OUT would lower its impedance about
       four times.
     - settling bench in ``runs/crossings.md``: 0.39 dB and 14.5 ns slow and
       hot, 0.40 dB and 18.6 ns at fs, 1.71 V, 85 C, res low, and at most
       0.20 dB elsewhere. Listed in ``signoff/pending``. A replica at
       800 uA brought the slow and hot case to 0.21 dB in a schematic run
       and was not kept, for its 0.7 mW.
   * - PR-3
     - At fs, 1.71 V, 85 C, res low, the VM pair sits at the edge of
       saturation (margin -0.4 mV at code 15) and maximum gain falls to
       12.5 dB, because VCM_VM and VCM_OUT follow the ground-referred
       replica while the pair drains follow VDD. The first cut had the
       same fault.
     - medium
     - VCM_VM lowered by 60 mV, which splits the window between tail and
       pair. A replica that includes the quad with its gate at VDD would
       track both bounds, and is not built.
     - vm_op at the crossing fs_low_supply in ``runs/crossings.md``.
       Pair margin 51 mV and tail margin 111 mV there; maximum gain
       13.1 dB.
   * - PR-4
     - The filter figures were stale: stage 2 at 377 ohm and 170 fF, and
       real gate loads of 73 fF (code 0) to 134 fF (code 15) against the
       25 to 80 fF stand-ins of the ppf_load bench.
     - low
     - Pole figures corrected. The ppf_load bench keeps its stand-ins,
       and its I/Q error (1.7 degrees at ss, 2.2 at ff) stays open
       against the 1.5 degree target of DR-7. No row moves.
     - ac bench, rms_phase_error_deg: 1.31 degrees or less.
   * - PR-5
     - S11 (stretch) now missed at every corner.
     - low
     - Recorded as the price of the noise figure (R3-4).
     - ac bench, s11_db, as in R3-4.

6. Review of the drawn core and the model
-----------------------------------------

The landed design, with the VM core drawn and extracted and the model in,
was reviewed by reading every circuit, bench, record and document, and by
runs on copies of the design. The findings below were taken up together
with the review of the next plan (section 7). Results are from the runs
named in the last column, with the VM core extracted and the other blocks
schematic, and the attempts are recorded in ``runs/noise_attempts.md``
section 5 and ``runs/settling_attempts.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R8-1
     - Output-stage headroom followed the supply. The output pair kept
       321 mV over Vdsat at tt but 44 mV at fs, 1.71 V, 85 C, res low,
       where the tail ran at 8.4 mA, and the two pending crossing rows
       sat at such corners.
     - high
     - The output stage's current follows VDD/R from a new loop in the
       bias block, VCM_OUT is 0.78 VDD from a poly divider, and the
       cascodes are twice as wide. VCM_VM is taken mid-window between its
       tail bound and its pair bound, which follows VDD.
     - Row operating_margin (margin bench, every conducting signal-path
       device of the whole chain at max and min gain): at least 137 mV at
       tt, ss and ff, and 76 mV at fs, 1.71 V, 85 C (44 mV before), in
       ``runs/crossings.md``. The noise and settling crossing rows below.
   * - R8-2
     - Power spread from 28.4 mW (ss) to 63.4 mW (ff) under the
       constant-gm law.
     - high
     - In part. The output stage follows VDD/R. The same law in the VM
       core gave 57.5 mW at ff but 8.04 dB of noise figure there, over the
       limit, so the VM core keeps the constant-gm law (P9-1).
     - power bench at every corner and crossing, ``runs/crossings.md``:
       62.4 mW at ff and 59.2 mW at tt, 85 C, against the 55 mW target,
       missed. 44.5 mW at tt against the 45 mW row.
   * - R8-3
     - The link budget took the voltage gain into the mixer model as a
       power gain into a 16-way combiner.
     - high
     - The cascade ends at the mixer input that the benches load Hoyvec
       with. The gain's definition and the transducer gain are stated, the
       mixer's noise is an assumed input noise density, and the combiner
       leaves the table for want of a bench at its port.
     - ``doc/link_budget.tcl``, which reads Hoyvec's figures from
       ``runs/signoff.md``, and datasheet section 5.
   * - R8-4
     - Design note 8.8 claimed a 17% current difference between a device
       written as whole width with nf and its fingers.
     - medium
     - Note rewritten from a bench under the sign-off header.
     - finger_bins bench: equal drain currents at tt, and 4 mV of
       threshold difference at ss and ff from the kit's corner shift.
   * - R8-5
     - The model was compared with the chain only at its fit points.
     - medium
     - The model bench compares also the eight min-gain states and eight
       off-table signed pairs, and the row takes the worst. The fit is
       unchanged.
     - Row model_agreement, ``runs/signoff.md``.
   * - R8-6
     - The min-gain states had no error rows, and the start-up bench
       loaded the references with stand-in diodes.
     - medium
     - Rows rms_phase_error_min and rms_gain_error_min at every corner.
       The start-up bench starts two whole chains and takes the worst
       ratio of every bias output, the beta multiplier's node and the
       supply current.
     - ``runs/signoff.md``.
   * - R8-7
     - Unequal I-to-Q couplings of the VM core's input buses.
     - low
     - Not taken here. It went with the drawing of the front end
       (section 8).
     - Row iq_coupling of the drawn core, section 8.

7. Review of the plan for the headroom, front-end and macro work
----------------------------------------------------------------

The plan for the next three steps was reviewed by reading, against the
records and the sign-off tool's help. The findings that bear on this step
are below. P9-3 and P9-4 bear on the drawing of the other blocks and stay
open for it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - P9-1
     - A 52 mW power row at ff would cost the noise figure, which has
       little margin there.
     - high
     - Power at ff and the crossings is recorded against a 55 mW target
       and never bought with noise figure. The new law went to the output
       stage only (R8-2).
     - noise bench: 7.59 dB at ff against the 7.5 dB target, missed by
       0.09 dB, and 7.16 dB at tt. Power as in R8-2.
   * - P9-2
     - A margin row that probes devices by name fails once a block is
       drawn, because extraction renumbers devices.
     - high
     - The margin bench walks the sign-off netlist that it is given and
       picks devices by what they connect to, so a drawn block's
       capacitance-only extraction serves as well as its schematic.
     - Row operating_margin, as in R8-1.
   * - P9-5
     - The start-up row read only the beta multiplier's node.
     - medium
     - The start-up figure is the worst cold-over-forced ratio of every
       bias output, the beta multiplier's node and the supply current, in
       the whole chain.
     - Row bias_startup, ``runs/signoff.md``.

8. Review of the headroom work
------------------------------

The headroom work was reviewed by reading its circuits, benches, records
and pending list, and by runs on copies of the design. The five findings
below were taken up with the drawing of the filter and the LNA, and so
were the two points of section 7 that bear on the drawing (P9-3, P9-4) and
R8-7. Results are from the sign-off run recorded in ``runs/signoff.md``
(commit eef9f5f), with the LNA, the filter and the VM core extracted and
the output stage and the bias from their schematics, and from
``runs/crossings.md`` on the same circuits. P9-3 and P9-4 were closed
when the output stage, the bias and the macro were drawn, and their
results are from ``runs/signoff.md`` at commit 4d39e4f and
``runs/crossings.md`` at commit ed03fd0, with every block drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R12-1
     - Supply power at tt was 44.52 mW against the 45 mW row, and
       1.25 mW of it went into the 0.46 kohm VCM_OUT divider.
     - medium
     - VCM_OUT comes from a divider twenty times higher (35 uA), decoupled
       by about 80 pF of nfet gate, which takes the code-change charge from
       the coupling capacitors (design note 5.6).
     - Row supply_power: 43.38 mW at tt. Rows settling_gain and
       settling_phase at tt: 0.041 dB and 0.10 deg. Settling within
       0.2 dB at every crossing, worst 0.177 dB at fs, 1.71 V, 85 C, res
       low (``runs/crossings.md``). In scratch runs with the other blocks
       unchanged, the change gave 0.184 dB at that crossing (0.185 dB
       before) and moved the noise figure by 0.01 dB or less at every
       corner and crossing.
   * - R12-2
     - A code change put an unmeasured common-mode step on the output.
     - medium
     - The settling bench prints, for every change, the largest excursion
       of the output common mode (one-cycle means) from its level at the
       end of the slot, and the time to come back within 20 mV, and fails
       if the level is still moving at the end of the slot. Tests
       settling-4.1 to 4.3.
     - Unbound figures common_step_mv and common_recovery_ns: 163 mV and
       5.8 ns at tt (202 mV and 6.6 ns before), ``runs/crossings.md``.
   * - R12-3
     - The noise figure missed 8 dB at four 85 C crossings, and the three
       attempts were each a local change.
     - medium
     - An analysis at tt and at ss_hot, stage by stage, with two current
       trials (``runs/noise_attempts.md`` section 6). Meeting 8 dB there
       needs about 12 mW more at tt, which the power row does not allow,
       so no change was made.
     - Pending row crossing_noise_85c, with the analysis.
   * - R12-4
     - The LNA's loop figures never checked the loop's sign.
     - low
     - The LNA's differential and common-mode loop figures fail unless T
       at the lowest frequency is negative feedback (design note 7.6).
     - Tests tian-8.1 to 8.7. Row lna_stability: 0.924 to 0.932.
   * - R12-5
     - The bias loop's row stood outside the lock.
     - low
     - The lock was copied, and the project's own row of that name
       dropped.
     - ``signoff lock``: pass. Row bias_loop_stability: 0.706 to 0.726.
   * - R8-7
     - Unequal I-to-Q couplings of the VM core's input buses, a net
       differential coupling of 8.0 fF.
     - low
     - The I buses trade tracks where each row's I slices meet its Q
       slices (design note 8.9).
     - Row iq_coupling of the drawn core: 0.07 fF against 1 fF.
   * - P9-3
     - A filter-only deck that never uses the supply, and a schematic with
       ideal wire loads, would be refused.
     - high
     - The filter's own bench takes VCM_VM from the bias block fed from
       the supply. The drawn blocks' schematics hold no wire-load
       estimate. Once the output stage and the bias were drawn, the
       macro's schematic includes its five blocks and holds the twelve
       control-pin MIMs and no ideal element. The benches take the top
       level from ``build/top/hoyvec.spice``, which ``make extract`` writes
       from the schematic's top level with the top-level wiring read from
       the macro's flat extraction (``benches/top.tcl``).
     - Configurations hoyvec_ppf, hoyvec_lna, hoyvec_out, hoyvec_bias and
       hoyvec_top (the macro): LVS match. The macro's own flat extraction
       gives a maximum gain and an RMS phase error within 0.03 dB and
       0.01 deg of the chain's at tt, ss and ff (``runs/signoff.md``,
       commit 4d39e4f).
   * - P9-4
     - Signoff's own per-finger extraction of every drawn block would slow
       the transients several fold.
     - high
     - ``make extract`` merges fingers for every drawn block, now all
       five, and for the macro, and each block has its ``extracted`` key in
       ``signoff/hoyvec.toml``. Each block's own configuration still checks
       signoff's extraction.
     - Section 2: ``.ci/run`` in 15 min 15 s of wall time and 53.2
       CPU-minutes on eight cores, with every block and the macro drawn.

9. Findings on the signed-off design
------------------------------------

The findings below were made on the signed-off design, with every block
drawn. Results are from ``runs/signoff.md`` at commit dc0976e.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - S-1
     - Supply power at tt reached 45.99 mW over 30 mismatch samples.
     - low
     - Larger bias mirror and resistor, pair ratio 8, output tail 5.2 mA
       (design note 1.11).
     - Row supply_power_mismatch: 43.96 mW at worst.
   * - S-2
     - The documents named four failing 85 C crossings and claimed settling
       within 10 ns after every code change.
     - low
     - README, datasheet and pending list state where each holds.
     - Noise and settling decks in scratch runs, not recorded.
