Hoyvec design notes
===================

Each note records a design failure met while the chain was built and closed
over the corners, with its cause and the fix. Figures are from schematic
simulations with the kit's models. Figures of the whole chain come from the
signoff runs recorded under ``runs/`` and from ``signoff sim`` runs of the
project's benches. Figures of a single block, and node voltages inside the
chain (4.4, 4.5 and 5.3), come from scratch runs at tt that saved extra
nodes or held a block alone. Those runs are not recorded.

1. Bias
-------

1.1 Beta multiplier starved of headroom
   The first cut used a 4/1 um diode and 32 um of PMOS per branch at
   146 uA. M1 ran with 0.42 V of Vdsat and the PMOS gate sat 1.47 V under
   VDD. The diode was widened to 16/1 um (M2 to 64/1 um) and the PMOS to
   32/1 um at 50 uA, which brought the overdrive to 0.15 V at tt.

1.2 Common-mode replicas placed by hand
   VCM_VM and VCM_OUT first came from guessed diode sizes. They are now a
   copy of the VGA pair device (and of the output pair device) at its own
   current density, stacked on a res_high_po of the beta multiplier's type,
   so the drop follows the overdrive. VCM_VM is 1.23, 1.18 and 1.30 V at
   tt, ss and ff (after 1.3), inside the saturation window of every VM
   device.

1.3 VGA common mode against a drain that follows VDD
   VCM_VM comes from a replica stacked on ground, while the VGA pair's
   drain sits one quad Vgs under VDD. At fs, 1.71 V, 85 C, res low, the
   pair reached the edge of saturation at code 15 (margin -0.4 mV) and the
   chain's gain fell to 12.5 dB. VCM_VM was lowered by 60 mV, to 1.23 V at
   tt, which leaves 111 mV on the tail and 51 mV on the pair there. The
   pair runs further from triode at every corner, and the VM core gained
   0.6 dB at tt.

1.4 Output-stage current against the supply and the resistor corner
   The output stage took its tail from the beta multiplier, whose current
   follows 1/(mu R^2), and its cascode gates sit at VDD. At fs, 1.71 V,
   85 C, res low, the tail ran at 8.4 mA against 5.8 mA at tt, the loads
   dropped 0.77 V and the pair was left 44 mV over Vdsat (margin bench on
   commit eab53b0, ``runs/noise_attempts.md`` section 5). IB_OUT now comes
   from a loop that holds 0.55 VDD across a poly resistor, so the load drop
   holds over the corners, and VCM_OUT is a fixed fraction of VDD (5.4). The
   output stage's smallest margin at that crossing rose from 44 to 138 mV,
   and to 157 mV with the divider of 5.5.

1.5 Error amplifier tail in triode
   The first loop compared VDD/3 on a pmos input pair. With the pair's
   bulk at VDD, its sources sat 59 mV under VDD at tt, the tail was in
   triode at every corner, and at ss the amplifier carried under 1 uA. The
   margin bench found it. The pair is now nmos, on a tail mirrored from the
   beta multiplier's diode, with both inputs at 0.55 VDD.

1.6 Phase margin of the current loop
   With 1.8 pF on the amplifier output the loop crossed over near 60 MHz
   with 33 to 36 degrees of phase margin (abs(1 + T) of 0.44 to 0.47), under
   the 0.5 of the project's row. The second pole is the RS node at
   VS. XCA is now 5.4 pF, which gives 0.71 at ff and 0.73 at ss
   (stability bench).

1.7 The VDD/R law in the VM core
   The same law applied to the VM tail units as well (a scratch run with
   ideal current sources standing in for the bias outputs) lowered the
   power at ff from 63.4 to 57.5 mW, but raised the noise figure there from
   7.80 to 8.04 dB, over the limit, because the VM pairs lose gm where R is
   low and the devices hot. The VM core keeps the constant-gm law, and the
   power at ff is recorded against its 55 mW target instead.

1.8 VGA common mode centred in its window
   The replica of 1.3 tracked the tail's bound only. The pair's bound
   follows VDD, so at fs, 1.71 V, 85 C, res low the pair was left 48 to
   57 mV and the slowest settings took 37 ns to settle, while tt, ss and
   ff kept over 300 mV on the pair. VCM_VM is now taken 0.43 of the way
   from the replica's node to VDD by two poly resistors, which moves it
   with both bounds. The VM core's smallest margin is about 220 mV at tt,
   ss and ff and 78 mV at that crossing, where the settling time fell to
   9.9 ns (``runs/settling_attempts.md``).

1.9 Rails of the drawn bias left floating
   In the first drawing of the bias, every row's VDD and VSS tracks were
   cut off from the rails, and LVS showed unmatched wells and an untied
   substrate. The via2 arrays onto the rails were drawn 0.18 um tall, under
   the 0.28 um that Magic needs to cut a via2, so no cut was written. They
   are now 0.28 um tall.

1.10 Taps too far from the bias devices
   Magic's latch-up rules (LU.2, LU.3) flagged 289 and 97 places in the
   first drawing, because taps sat only at each row's right end and under
   the VSS rail. Every row now has a tap at both ends, and the long rows one
   in the middle, placed so that each common-centroid pattern still reads
   the same both ways. A substrate tap runs up every gap between the
   columns of the VCM_OUT decoupling devices, which widened those gaps from
   0.45 to 1.1 um.

1.11 Supply power under mismatch
   The power row judged the nominal sample alone. Over the 30 mismatch
   samples at tt the supply reached 45.99 mW, five samples over 45 mW, with
   43.39 mW nominal and a standard deviation of 1.48 mW. Operating-point
   runs of the chain's schematics over 60 seeds, with the kit's threshold
   mismatch off outside one group of devices at a time, split the spread of
   IB_LNA (about 3.5%) into the pmos mirror M3/M4 (2.9%, which the 1:4
   loop doubles), RB (1.4%), the nmos pair (1.3%) and the copies M5/M6
   (0.9%).
   The LNA's pmos diode and the output stage's 2.7 um diode add about 2%
   and 4.5% of their own blocks' currents, which no bias change reaches.
   The pmos mirror and its copies now use 8/2 um fingers at the same W/L,
   RB is four segments in a series-parallel pair, M2 is eight times M1,
   and RS is 23.8 kohm, which takes the output tail from 5.8 to 5.2 mA. The
   30 samples now reach 43.96 mW, with 42.32 mW nominal and a standard
   deviation of 0.73 mW (``runs/signoff.md``). The noise figure rose from
   7.61 to 7.68 dB at ff and by 0.02 to 0.05 dB at the 85 C crossings, to
   8.95 dB at ss, 1.71 V, res high, and the power at ff fell from 61.4 to
   59.0 mW (``runs/crossings.md``).

   The first fix lengthened the nmos pair to 2 um instead of raising its
   ratio. It met the row with 43.81 mW, but the longer pair raised the bias
   currents at hot corners by about 2%, so at fs, 1.71 V, 85 C, res low the
   settling bench read 0.203 dB at 10 ns and the operating margin 70.6 mV
   (``runs/crossings.md`` of commit 8653635). The same lengthening in the
   error amplifier and the output-current loop cut the loop's modulus
   margin to 0.35 in a scratch run, so they keep their 4/1 um fingers.

1.12 Taps of the longer bias rows
   With 2 um fingers the pmos rows grew to about 80 um, and Magic's
   latch-up rules (LU.2, LU.3) flagged 13 places more than 15 um from a
   tap, because the rows had taps only at their ends and middle. A tap now
   follows every third place of each long row's pattern (every fifth in the
   nmos pair's row), which keeps every pattern symmetric.

1.13 Divider drawn over its own segment
   The loop that placed RB's segments reused the variable that steps up the
   resistor rows, so XRO1 was drawn over the third segment of XRO2. LVS
   found one resistor missing and the divider's middle node on VCM_OUT. The
   loop has its own variable.

2. LNA
------

2.1 Current-source load too soft
   An NMOS common-source half with a PMOS current-source load at
   L = 0.15 um gave 10.5 dB, because both output conductances (about
   6.5 mS a side) sat in parallel with the filter. Each half is now a
   current-reuse inverter with the PMOS gate AC-coupled from the NMOS gate,
   at L = 0.18 um.

2.2 Miller load on the match
   Wider devices raised the gain but pushed S11 to about -6 dB through the
   Miller capacitance at the input. The devices are held at 200 um each.
   The match still turns capacitive at ss, where the chain's S11 reaches -8.4 dB.

2.3 Gain held by bandwidth, not by gm
   The noise work needed more signal at the VGA gates, and the LNA was the
   first place to look. In block runs of the LNA and filter at tt, 20% more
   current, 50% wider nmos or pmos, or a 35% larger feedback resistor each
   moved the gate signal by only 0.2 to 0.5 dB, because the device and
   filter capacitances hold the gain at 2.44 GHz. A 300 um pmos gained
   nothing in the chain and was taken back to 200 um, which returns about
   0.7 dB of S11. The feedback resistor went from 370 to 540 ohm, for
   0.8 dB at the gates, and S11 pays for it, at about -7 dB at tt and -6 dB
   at ss.

2.4 Output wiring of the drawn LNA
   The first drawing interleaved the two halves' units along shared rows,
   and each output carried 111 fF: 39 fF to VSS and 38 fF to VDD from
   the supply plates beside it, and 19 fF to the other output, which counts
   twice in a differential stage. The extracted LNA lost 0.7 dB of gain and
   the chain's noise figure rose from 7.04 to 7.52 dB at tt and from 7.43 to
   7.85 dB at ff, against the schematic without wire estimates. The halves
   share no tail, so their matching sets no common-mode rejection, and each
   is now one strip with its nmos under its pmos, the N half the mirror of
   the P half. The drain stripes run straight from one row to the other,
   and the source plates stay off the output. Each output now carries
   43 fF, 0.03 fF of it to the other output. The extracted gain is 0.39 dB
   under the schematic at tt, and most of what is left is the generator's
   own contact stripes, 2.5 fF to the gate and 14 fF to the sources a
   device.

3. Polyphase filter
-------------------

3.1 I/Q error at the process corners
   With the poles at the band edges (2.40 and 2.48 GHz), RC moves by +26%
   at ss and -23% at ff and leaves 1.7 and 2.2 degrees of I/Q error against
   the 1.5 degree target of the plan review. Poles at 2.0 and 2.9 GHz met
   the target, but the filter must keep its poles across 2.40-2.48 GHz, so
   the edges stay. The chain's RMS phase error is 1.2 degrees or less at
   every corner.

3.2 Second-stage pole moved out of band
   A trial raised the second stage to 377 ohm for less loading of the LNA
   and kept the 153 fF of the trial before it, which put the pole at
   2.76 GHz, outside the 2.40-2.48 GHz span that the filter's poles must
   cover. The MIMs were set to 170 fF, which puts it back at 2.48 GHz. The
   377 ohm stage passes 0.3 dB more to the VGA gates than the 320 ohm one.

3.3 MIMs counted larger once drawn
   Magic's extraction of the drawn filter adds the metal 4 over metal 3
   overlap under each MIM's top plate as a capacitor across the MIM, 4.7%
   of every MIM, which moves both poles down by about 5%. The filter's I/Q
   phase error went from 0.01, 1.70 and 2.21 degrees (tt, ss, ff,
   schematic) to 0.09, 2.29 and 1.46 degrees (``ppf_iq`` bench, extracted).
   The MIMs keep the sizes that put the schematic's poles at the band
   edges, because the top plate lies between the two metals and should
   shield them, so the extra capacitance is most likely the extraction's
   own. The filter's own row stays pending at ss.

3.4 Neighbours of the filter paths
   The first drawing of the filter had 0.87 to 1.08 fF between the
   first-stage nodes and 0.45 to 0.82 fF between the outputs, because the
   generator's MIM cell is not symmetric and the end resistors of each row
   had only one neighbour. Each resistor row now has a dummy at both ends
   and between every two resistors, the MIMs of a pair are split by a
   grounded wall, and grounded fences run between the risers. Every path
   now sees 0.61 to 0.67 fF to the other first-stage nodes and 0.45 to
   0.49 fF between the outputs, and each group's capacitance to ground
   agrees within 0.6%.

4. Vector modulator
-------------------

4.1 Bit switch drop
   A 4 um switch dropped 64 mV at tt, because body effect puts its
   threshold near 0.8 V at the tail's drain. It was widened to 12 um, for
   21 mV.

4.2 Mirror ratios low
   The tails sit about 0.35 V above VSS against 0.8 V on the diodes, so
   both mirrors read 7 to 8% low. Narrower diode fingers restored the
   0.27 mA unit and the 3 mA output tail.

4.3 Summing pole loaded by the output stage
   The output stage's gate and the coupling MIM's bottom plate pull the
   summing pole from 9.4 to 6.5 GHz at tt (5.7 GHz at ss) and cost about
   0.8 dB of VM gain. This is left open. A smaller coupling bottom plate or
   a lower R_SUM each cost gain or compression.

4.4 Tail-mirror gate kicked by code changes
   All 30 tail units hang on one gate behind a 50 uA diode, about 3.3 pF on
   0.5 mS. When 19 units switched off, the gate dropped by 42 mV and
   recovered with a time constant near 10 ns, so every unit current was
   about 6% low 20 ns after the change. The reference is now 200 uA into a
   diode four times wider, which settles the gate within a few ns.

4.5 Off slices drifting after a code change
   With the stiff tail gate and output common mode in place, min-gain
   settings still read 0.2 dB low 10 ns after many units switched off. An
   off slice's pair source floated and rose from 0.64 to 0.81 V over 60 ns
   through subthreshold current, so the off pairs left weak inversion
   slowly and their gate load on the filter moved. A 0.42/0.15 um pfet now
   pulls the source to VDD while the bit is low. It is off while the bit
   is high, and the worst error at 10 ns fell from 0.20 to 0.08 dB.

4.6 Summing load against the noise figure
   The output stage referred 0.6 to 0.7 to the noise factor, because the VM
   core gave only about +3.5 dB into it. The quads kept over 300 mV of
   margin at every crossing, so the summing load was raised from 220 to
   294 ohm a leg. The VM core gives 5.0 dB at tt (vm_gain, extracted), and
   the noise figure fell by 0.19 to 0.38 dB at every corner and crossing
   (``runs/noise_attempts.md`` section 5). IP1dB at ss moved from -19.5 to
   -20.4 dBm, and the quads now keep at least 140 mV (vm_op in
   ``runs/crossings.md``).

4.7 Tail-mirror gate kick at the slow and hot crossing
   As in 4.4, when many units switch on, their tail drains jump and couple
   into the shared gate, IB_VM, and the gain reads high until it recovers. At ss,
   1.71 V, 85 C, res high, where the beta multiplier's current is lowest,
   the error at 10 ns reached 0.20 dB. A helper diode of half the core's
   own diode now sits on IB_VM in the bias block, with IB_VM raised to
   300 uA, so the unit current is unchanged and the node's conductance is
   half as large again. The error there fell to 0.14 dB.

5. Output stage
---------------

5.1 Output gain
   A 20 um pair gave +0.7 dB, because its output conductance at
   L = 0.15 um is 0.73 mS. The pair and cascode are 28 um with 345 ohm
   loads, for +3.4 dB at tt. The price is compression margin at ss, where
   the stage alone reaches 1 dB at about 245 mV peak differential.

5.2 Output stage noise
   At 2.9 mA the output pair referred 1.22 to the noise factor at ff, the
   largest single term of the chain, because the stage gave only 2.6 dB
   there. The stage was taken to 5.8 mA with an 84 um pair, a 56 um
   cascode and 209 ohm loads. It gave 6.8 to 8.4 dB and referred 0.5 at ff.
   The wider pair lowers its overdrive, and IP1dB at ss moved from -20.3 to
   -20.8 dBm. Note 1.11 takes the tail to 5.2 mA.

5.3 Common mode of the coupled gates
   A code change steps the summing node's common mode by up to 0.3 V. The
   step passes through both coupling capacitors onto the output-stage
   gates and returned through VCM_OUT, a 50 uA replica with 6 kohm in
   series and 1.8 pF of decoupling, with a time constant near 30 ns. The
   replica now runs at 400 uA on 820 ohm with no decoupling capacitor,
   which puts the time constant near 3 ns.

5.4 Output pair margin following the supply
   With the cascode gates at VDD and VCM_OUT from a replica stacked on
   ground, every supply step went to the pair's Vds. The cascodes are now
   twice the pair's width, for a lower Vgs, and VCM_OUT is 0.78 VDD from a
   poly divider, which splits a supply step between the pair and the tail.
   The stage keeps at least 146 mV on every device at every corner and
   crossing (margin bench, ``runs/noise_attempts.md`` section 5), and IP1dB
   at ss moved from -20.1 to -19.5 dBm before the summing load of 4.6 was
   raised.

5.5 Common-mode step on the gates, again
   The larger summing load of 4.6 makes each code change step the summing
   node's common mode by half as much again. With VCM_OUT on the divider's
   1.3 kohm, the settling error at 10 ns rose to 0.14 dB at tt and 0.31 dB
   at fs, 1.71 V, 85 C. The divider is now 0.46 kohm (0.75 mW more), and the
   gates return with a time constant near 2 ns.

5.6 Power of the VCM_OUT divider
   The 0.46 kohm divider of 5.5 drew 0.69 mA, 1.25 mW of the 44.52 mW at
   tt, which left the power row 0.5 mW. A divider twenty times higher
   (35 uA, 43.38 mW at tt) is now decoupled by about 80 pF of nfet gate,
   which takes the code-change charge from the coupling capacitors. In
   ``signoff sim`` runs of the settling bench, the divider alone left
   0.51 dB of error at 10 ns at tt. With 10 pF of MIM it left 0.10 dB, and
   with 40 pF of gate 0.05 dB at tt but 0.197 dB at fs, 1.71 V, 85 C, res
   low, against 0.185 dB before. 80 pF gives 0.184 dB there. A divider
   ten times higher with 40 pF gave 0.200 dB, so the capacitor, not the
   divider, sets the recovery. The noise figure did not move by more than
   0.01 dB at any corner or crossing.

5.7 P side drawn on the right
   The output stage's script draws one half and mirrors it. The first
   version drew the P half in the mirrored frame while its coordinates were
   already negative, so XCASP, XCCP and XRBP landed on the right, and LVS
   found each bias resistor's head off its gate bus. The P half is now drawn
   in the plain frame.

5.8 Ground strap of the drawn stage left floating
   The via stacks from the stage's bottom tap to its VSS strap were
   0.26 um tall, under Magic's smallest via2 (0.28 um) and via3 (0.32 um),
   so no cut was written, and the tail's sources and the tap never reached
   the strap. The stacks are now 0.4 um, and every via is painted after the
   buses it lands on, because Magic replaces a contact that a later paint
   covers.

5.9 Metal-1 spacing at the tail's reference
   The IB_OUT via1 pad sat between two gate bars of the same net with
   0.12 um gaps, which both DRC decks refuse, since spacing rules ignore
   nets. The via now lands on the first row's gate bar itself.

6. Chain
--------

6.1 Noise figure over the limit
   The first cut gave 8.31 dB at tt and 8.99 dB at ff against 8 dB. The
   gates of the VGA sat 8.6 dB over half the EMF instead of the planned
   10 dB, and the output stage referred almost as much as the VM core. The
   budget and the attempt are recorded in ``runs/noise_attempts.md``. The
   output stage was given twice the current (5.2 and 5.3), the LNA a larger
   feedback resistor (2.3) and the filter a higher-impedance second stage
   (3.2). The noise figure is now 7.18 dB at tt, 6.65 dB at ss and 7.66 dB
   at ff, and 8.89 dB at the slow and hot crossing. The power at tt rose
   from 37.4 to 43.5 mW.

6.2 Noise figure with the front end drawn
   Drawing the filter and the LNA moved the noise figure from 7.16 to
   7.30 dB at tt, from 6.63 to 6.69 dB at ss and from 7.59 to 7.67 dB at
   ff (``runs/signoff.md``), and from 8.93 to 9.01 dB at the worst
   crossing (ss, 1.71 V, 85 C, res high, ``runs/crossings.md``). The drawn
   filter carries less plate load on the LNA outputs than the schematic's
   estimates did, which gave 7.04 dB at tt with the LNA still schematic,
   the balanced VM input buses (8.9) added about 0.05 dB in state 1, and
   the drawn LNA's wiring (2.4) the rest. The row's 8 dB holds at tt, ss
   and ff with 0.33 dB to spare at ff.

7. Benches and measurement
--------------------------

7.1 ngspice control traps
   A vector written with ``let`` after an analysis lives in that
   analysis's plot and is gone after the next one, so the noise bench
   keeps each state's figure in a ``set`` variable. ``inoise_spectrum`` at
   one frequency is a scalar and cannot be indexed. A ``.param`` named
   ``ln`` clashes with the function of that name, and ``$mode.txt`` in a
   control line is read as a variable named ``mode.txt``.

7.2 Transient time steps
   At a 16 ps step the compression run took 98 s and the chain run 78 s,
   over their CPU budgets. Steps of 30 ps and 20 ps move P1dB by 0.08 dB
   and the chain's gains by 0.02 dB at tt.

7.3 Fit windows
   A window ending on the last sample failed from rounding, and a one-cycle
   window counted 0.9999999 cycles. The window test allows 1e-9 of the data
   span, and the cycle count is rounded before it is compared.

7.4 Integer division in the loop-gain algebra
   The complex division used by the stability measurement divided by an integer
   scale when its inputs were whole numbers, so a test with Tv = Ti = 3
   read T = -0.2 instead of 1. ngspice always writes decimals, so the
   recorded margins were not affected. The scale is now a double.

7.5 Phase bias of a fixed-step transient
   A trapezoidal transient at a fixed step h answers a tone at f as the
   circuit would at tan(pi f h) / (pi h). At 2.44 GHz that reads 1.08
   degrees low at 20 ps and 0.27 degrees low at 10 ps, half of the 2 degree
   settling limit. The settling bench drives its tone at 2.42115 GHz, the
   inverse of that warp at 20 ps, so the fit is the circuit's response at
   2.44 GHz, and it refuses a run whose median step is not the one it was
   given. The other transient benches compare settings with each other
   only, where the bias cancels.

7.6 Loop sign never checked
   The LNA's stability figure is the minimum of abs(1 + T) over frequency,
   so a loop turned to positive feedback with abs(T) of 8 at low frequency
   would read 7, a wide margin. The bias loop's figure already refused a
   first point that is not negative feedback. The LNA's differential and
   common-mode loop figures now go through the same check, and the bench
   fails unless T at its lowest frequency (10 MHz) has a positive real
   part. The real loops read about 16.5 at -14 degrees there.

7.7 Sweep record stamped after its own output
   The sweep wrote its CSV file before it read the commit for its record,
   so a sweep run on a clean tree called itself a run with uncommitted
   changes. The commit is now read before the CSV file is written.

8. VM core layout
-----------------

8.1 Finger widths cut short
   The layout script divided a device's width by its finger count in
   integer arithmetic when both were whole numbers, so the quad, pair and
   diode fingers came out too narrow and LVS reported the widths. The
   division is now in floating point.

8.2 Metal-1 islands on short gates
   The generator alternates the gate contacts of short multi-finger
   devices and leaves each unused pad as a small metal-1 island, which gave
   816 minimum-area errors. A metal-1 bar across both pad rows joins them.

8.3 Risers of the mirrored rows
   Grouping the tail-gate risers by net and x merged those of both rows,
   and the script's own clash check stopped. They are grouped by row too.

8.4 Input buses side by side
   The first drawing ran the four input buses 0.4 um apart, with 36 fF from
   IP to IN, and the chain's phase error at tt rose to 3.3 degrees. The
   buses were then spread, ordered IP, QP, IN, QN (reversed in the second
   row) so that the two sides of a pair never run side by side, and IP to
   IN fell to 3.5 fF. Each input still carries about 51 fF of wiring, set
   by the length of the two rows.

8.5 Summing-node wiring
   The summing nodes first carried 118 and 129 fF, 35 fF of it from the
   sign buses that the summing risers crossed. The sign buses now run
   between the pairs and the quads, and a slice's two inner quad drains
   share one riser, which brings both nodes to 80 fF.

8.6 Wiring against the noise figure
   With the core extracted, the noise figure at ff rose by 0.63 dB on the
   first drawing and 0.59 dB on the second. In scratch runs on the
   extracted netlist, halving the wiring on the four inputs moved it by
   0.27 dB and halving it on the summing nodes by 0.04 dB, so the filter
   outputs carry most of the cost. The LNA's larger feedback resistor
   (2.3) recovers it.

8.7 Extraction too slow to simulate
   Magic's netlist gives every finger its own device, 1,471 in all, and
   the transient benches ran four to ten times longer than on the merged
   netlist. The settling run did not finish in signoff's 30 minutes. The
   project's own extraction (``layout/extract.tcl``) merges the fingers of
   each device into one instance of the drawn finger width with m and mult
   set to the finger count, and matches signoff's own extraction within
   0.0002 dB and 0.0011 degrees on the chain.

8.8 Multi-finger devices written with nf
   Every schematic in ``circuits/`` writes a device as its whole width
   with nf, while the extracted VM core gives each device its finger width
   with m (8.7). In a scratch run in plain ngspice, with the kit's library
   and neither the hsa compatibility mode nor wnflag, the VM tail unit
   (w=40.5 nf=27, l=0.5) drew 15% more current than 27 fingers of 1.5 um
   at the same bias. With either of them set the two agreed, so the model
   bin was picked from the whole width. The sign-off header runs in the
   hsa mode, as its run log reports. The finger_bins bench holds both
   writings at the tail's gate and drain voltage of state 1 (0.79 and
   0.29 V at tt). Run with ``signoff sim signoff/hoyvec.toml finger_bins
   --samples 0`` at tt, it gives 259.26 uA for both, and a scratch copy
   with wnflag=1 added changes no figure at any corner.

   At ss and ff the two writings still differ, by +7.8% (70.10 against
   65.00 uA) and -2.7% (500.16 against 514.28 uA). The kit scales its
   corner threshold shift with the instance's w, so a device written with
   nf is shifted as one wide device, 4.0 mV less than its fingers. The
   undrawn blocks therefore saw slightly milder process corners than they
   would once drawn. Every block is now drawn and simulated from its
   merged extraction, which writes m fingers of one width, so the
   difference is gone.

8.9 Net coupling from I to Q
   The order of 8.4 left IP beside QP and IN beside QP for most of the
   array, but IP beside QN for almost none of it, so the four couplings
   were 10.57 (IP-QP), 10.74 (IN-QN), 11.90 (IN-QP) and 1.37 fF (IP-QN), a
   net differential coupling of 8.0 fF. The two I buses now trade tracks
   where each row's I slices meet its Q slices, so every Q bus runs beside
   IP and beside IN for about the same length, and a grounded riser parts
   the IN and QP joins. The net coupling is 0.07 fF, and the core's own
   row ``iq_coupling`` holds it under 1 fF. IP to IN rose to 4.5 fF. The
   old imbalance had offset part of the filter's own quadrature error at
   tt. In scratch runs of the ac bench with the filter extracted, the
   chain's RMS phase error rose from 0.43 to 1.13 degrees at tt and fell
   from 1.18 to 0.46 degrees at ss and from 0.86 to 0.35 degrees at ff.

9. Behavioural model
--------------------

9.1 Filter output moves with the VGA codes
   The first fit held the filter's I and Q gains fixed. In a chain run at
   tt the Q output turned 2.4 degrees and the I/Q relation 7.5 degrees
   between the loads of states 0, 1 and 2, because a conducting slice
   loads its gate harder than an off one. The filter gains now carry a
   load term for the conducting slices of each path, P0 / (1 +
   load_i*slices_i + load_q*slices_q), fitted from the front-end run at
   seven code pairs. The LNA's own pull by the same load is folded into
   it. Agreement is 0.45 degrees at tt.

9.2 VGA paths that share one load
   A path's gain at code 11 fell 0.15 dB and turned 0.6 degrees when the
   other path conducted 11 slices too, because every conducting quad loads
   the shared summing node. The VGA sum is divided by (1 +
   sum_load*slices) over the slices of both paths. The eighteen VGA points
   of the back-end run then fit within 0.15% of the largest at tt, ss and
   ff (fit_residual_vga of the model bench).

9.3 Least squares from tcllib
   ``math::linearalgebra::leastSquaresSVD`` returned a solution with the
   wrong sign on bit 0 at ss, leaving a 25% residual on the VGA points and
   a 2.1 dB gain error, while the same points fitted within 0.07% by the
   normal equations. The fit now scales each column, forms the normal
   equations and solves them with pivoting (``solvePGauss``).

9.4 Chained derivatives ring in a transient
   The first model formed each complex gain as a*x + b*ddt(x)/w0 on the
   previous block's output, so the output held the fourth derivative of
   the input. Its compression transient failed with a time step too
   small under Gear, and under the trapezoidal rule the level steps left
   a ringing that swamped the output. Every signal now travels with its
   quadrature, formed once from the input, and a complex gain mixes the
   two algebraically. Level steps in the model's transient are spread
   over one carrier cycle.

9.5 Compression referred to the wrong port
   Each block's 1 dB amplitude is fitted against its own input, but the
   first model compressed the LNA at its output, about 13 dB higher. Its
   IP1dB read -21.2 dBm at tt. With the LNA compressed at its input the
   model gives -17.65, -20.00 and -16.02 dBm at tt, ss and ff against
   -17.72, -20.11 and -16.07 dBm from the compression bench.

9.6 No analog functions in OpenVAF
   OpenVAF rejects ``analog function`` blocks, so the compression and the
   logic levels of the control pins are written as macros.

10. Macro
---------

10.1 Reference landed on ground
   The first top-level route of IB_LNA took its via stack down onto the
   LNA's metal 1 at a point chosen from the bounding box of the shapes near
   the block's IB_LNA label. The point lay on a VSS shape, and LVS found
   the bias's IB_LNA output device on the VSS port. The stack now lands on
   the reference bar itself, checked shape by shape, and LVS matches.

10.2 Reference route too near the LNA's input MIM
   IB_LNA then left the LNA in metal 3 down the 1.5 um gap between its
   input MIM and its filter MIM. Both DRC decks refuse metal 3 within
   1.2 um (KLayout, capm.2b_a) and 1.34 um (Magic, capm.11) of a MIM's
   bottom plate. The route runs in metal 2 there.

10.3 Port list doubled by the extraction script
   Magic writes a long ``.subckt`` card over continuation lines. The
   merged-finger extraction replaced the first line with the schematic's
   port order and kept the rest, so the macro's netlist listed seven ports
   twice. The continuation lines of Magic's card are now dropped.

10.4 Top-level vias with no cut
   Magic cuts a via only where the painted via is at least the cut plus its
   border (0.32 um for via3, 1.18 um for via4). The first top-level vias
   were painted at the cut's size, and Magic wrote them with no cut and a
   warning. They are painted at the full size.
