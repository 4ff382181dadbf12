Design notes
============

These notes keep each design failure that a simulation showed while the
circuit was built and then revised for accuracy under mismatch, with its
cause and the fix that is now in the circuit. Figures come from the
project's benches at the corner named.

Bias
----

Low-voltage cascode mirror would not start
   The cascode bias of the low-voltage mirror took its current from the
   mirror it biased, so with both at zero the operating point stayed at zero
   current at every corner. A start-up PMOS in ``dawva_bias`` now injects
   current into the cascode bias until the mirror conducts.

Start-up PMOS conducted at every corner
   The start-up PMOS XSU had its gate at VSS, so it stayed on after the
   bias ran, although the note above and the netlist said it turned off. A
   quarter of a bias unit on VBP (XSS) now lifts its gate against a weak
   pull-down once the PMOS line runs. In an operating point of one enabled
   core XSU then carries 2.5 fA at ss_cold, 0.13 pA at tt and 8 pA at
   ff_hot, and the pull-down draws 0.9 to 1.4 uA.

Cascode bias not tied to IREF
   VBNC was first taken from a diode that did not carry a copy of IREF, so
   it moved with process instead of with the reference. It is now the drain
   of a diode-connected device that carries one IREF copy.

Replica loop
------------

Replica loop had positive feedback
   The comparison mirror sat on the B side, so a rise of VDSREF increased
   the error current it was meant to reduce, and the integrator ran to a
   rail. The mirror now sits on the A side, which compares I_B with
   I_A + I_REF with the sign that the loop needs.

VDSREF too low for a transistor current sink
   VDSREF sits between 64 mV (ss_cold) and 118 mV (ff_hot), which is too
   little headroom for a saturated NMOS sink in the level shift. The level
   shift now ends in an rppd resistor, which works down to 0 V.

Injected reference current 10% high
   An uncascoded PMOS copy of IREF into Rref had its output resistance
   loaded by the sense node, so the injected current read 10% above IREF.
   The copy is now cascoded, and the common-mode sense resistors were raised
   to 40 kohm so that they draw no significant share of it.

Accuracy under mismatch
-----------------------

Systematic gain error of the first circuit
   The first whole circuit read -0.38 dB at ss_cold and code 3 with
   mismatch off. The ``gain_parts`` bench of the studies configuration
   splits the gain at 1 MHz into factors that multiply to it exactly. It was
   run on the first circuit from a checkout of commit 9df5f1d, with the
   bench's replica names and N = 8 edited to suit, and on the current
   circuit (commit d3dc157) with
   ``signoff sim studies/dawva_studies.toml gain_parts --corner ss_cold``.

   .. list-table::
      :header-rows: 1

      * - Factor at ss_cold, code 3
        - First circuit
        - Current circuit
      * - Load half over Rref
        - -0.023 dB
        - +0.039 dB
      * - Main devices' drain voltage over the replica's
        - +0.074 dB with the next row
        - -0.003 dB
      * - Curvature of gm against the replica's chord
        -
        - +0.088 dB
      * - Replica chord gm times Rref
        - +0.090 dB
        - +0.006 dB
      * - Output impedance against the load string
        - -0.205 dB
        - -0.047 dB
      * - Signal current lost into the triode devices
        - -0.179 dB
        - -0.009 dB
      * - Pole at 1 MHz
        - -0.135 dB
        - -0.109 dB
      * - Gain error at 1 MHz
        - -0.377 dB
        - -0.034 dB

   Four causes were found and removed. The main auxiliary amplifiers had a
   DC gain of only about 73, so 2% of the signal current flowed into the
   triode devices' own conductance (3.4 mS a side at ss_cold) instead of
   through the cascodes. They now have more than 60 dB. The PMOS tracking
   loads sat 35 mV above their saturation voltage with 7 kohm of output
   resistance, so the outputs saw 455 kohm differentially. The loads and
   their cascodes are now 640 um at L = 1 um, and the aux gain also lifts
   the NMOS side, which gives about 2 Mohm differentially at ss_cold. The injected
   reference current read 0.9% above the current through Rref, because the
   PMOS copies ran at other drain voltages than their diode. Every I_REF
   copy is now cascoded at the load cascodes' current density. Rref was two
   single segments, which carry a smaller share of rppd heads than the load
   half's four segments, and the heads do not follow the sheet-resistance
   corner. Rref is now 16 segments of 1.25 kohm.

   The main devices' tangent gm at the common mode lies 0.04 to 0.09 dB
   above the replica's chord gm over the 200 mV gate step. This curvature and
   the gain switches' higher resistance at ss_cold are taken out by centring
   each code's tap between ss_cold and ff_hot, which leaves every code
   within 0.08 dB at the three corners.

Mismatch breakdown
   ``make mismatch-breakdown`` reruns the 30 fixed seeds of the mismatch row
   at ss_cold with mismatch switched off outside one device group. It was run
   on the first circuit (commit 9df5f1d), on the replica rearranged with the
   first auxiliary amplifiers (the circuits of commit d82370c), and on the
   current circuit (commit d3dc157), and read as follows (gain sigma in dB,
   then output common-mode sigma in mV). The "other" group holds the
   tracking bias, the cascodes, the loads, the level shift, the bias block's
   remaining devices and the gain switches.

   .. list-table::
      :header-rows: 1

      * - Group
        - First circuit
        - Replica rearranged
        - Current circuit
      * - All devices
        - 1.328, 71.3
        - 0.534, 42.0
        - 0.113, 32.7
      * - Replica devices A and B
        - 0.075, 3.4
        - 0.062, 1.8
        - 0.063, 3.5
      * - Replica aux amplifiers
        - 0.916, 55.2
        - 0.458, 21.4
        - 0.057, 4.0
      * - Comparison mirror
        - 0.290, 13.5
        - 0.027, 1.1
        - 0.027, 2.1
      * - I_REF copies
        - 0.139, 26.5
        - 0.030, 4.4
        - 0.030, 8.4
      * - Main aux amplifiers
        - 0.244, 50.5
        - 0.197, 18.4
        - 0.028, 5.1
      * - Input devices
        - 0.003, 1.4
        - 0.003, 0.5
        - 0.003, 1.1
      * - Rref and the load string
        - 0.038, 1.2
        - 0.029, 0.7
        - 0.029, 1.3
      * - CMFB and trim sinks
        - 0.008, 21.4
        - 0.001, 19.4
        - 0.003, 19.5
      * - Other devices
        - 0.014, 4.8
        - 0.010, 11.9
        - 0.005, 23.9

   ngspice draws no random number for a device whose mismatch is off, so a
   group's devices take other draws than in the run with every device on.
   Each group's sigma is its own estimate of that group's share, and the
   groups' root-sum-square need not equal the full run's sigma. With 30
   samples each sigma is uncertain by about 13%.

   The first circuit's spread came from the two replica aux amplifiers'
   offsets (about 2 mV each), which a 100 mV gate step turned into about
   3% of gain per mV, and from the comparison mirror and the I_REF copies.
   The gate step is now 200 mV (Rref = 20 kohm, N = 16, one-unit replica
   devices of 4.8/3.6 um, VDS near 72 mV at ss_cold). The comparison mirror
   is 34/3.6 um and the bias units are 16/8 um (NMOS) and 64/4 um (PMOS),
   all in low-voltage cascodes. The replica aux amplifiers have a 300 um2
   pair and 0.18 to 0.22 mV of offset sigma, and the main aux amplifiers
   0.33 mV. What is left comes from the replica devices' thresholds, the
   replica aux amplifiers, and about 0.03 dB each from the comparison
   mirror, the I_REF copies, the main aux amplifiers and the resistors.

   The current circuit's column ran on commit d3dc157. The IREF clamp and
   the benches' PMOS-mirror reference came after it, and since they add
   devices with mismatch they reshuffle every draw. The clean-clone sign-off
   run on commit da9d6c1 reads a sigma of 0.100 dB, a mean of -0.002 dB and
   a range of -0.193 to +0.263 dB over the 30 samples. The output common
   mode there spreads from 0.500 to 0.667 V (sigma 39 mV), mostly from the
   CMFB and the tracking bias, and stands on the pending list.

Offset sigma moved by the order of the devices
   The tail capacitor of the main auxiliary amplifier moved its offset
   sigma over the 30 samples at ss_cold from 0.289 to 0.342 mV, but the same
   circuit with the capacitor placed last in the subcircuit read 0.287 mV.
   A device added ahead of others shifts ngspice's sequence of draws, so a
   30-sample sigma moves by this much with the circuit unchanged. The
   12 dB gain error under mismatch read a sigma of 0.092 dB on commit
   c7038af.

Replica mirror output out of saturation at ff_hot
   A weak level-shift follower (1/10 um) was tried to lift X close to the
   top of Rref, so that the I_REF copy into X and the one into Rref saw the
   same drain voltage. At ff_hot its gate-source voltage rose to 0.94 V, X
   reached 1.06 V, and the comparison mirror's output cascode left
   saturation, so the replica's chord gm read 4.4% low. Both copies are
   now cascoded instead, and the follower is back to 2/1 um.

Tracking loads 8% above the branch current at tt
   The tracking bias first went through a bare 4/1 um NMOS mirror and an
   uncascoded PMOS diode, whose drain voltages differed from their copies'
   by 0.3 V. The output common mode rose to 0.67 V at tt and 0.78 V at
   ff_hot. Both mirrors are now low-voltage cascodes like the bias block's.

CMFB diode copied at 7 to 1
   The trim sinks have cascodes but the CMFB's VBT diode had none, so at
   L = 0.5 um the 8 to 1 trim ratio read about 7 to 1 and the output common
   mode rose by 50 mV. The diode is now cascoded the same way.

Trim of 8 I_REF a side cost 0.1 mW
   With N = 16 the first tracking bias made the loads source
   16 (I_A + I_REF), which needed 8 I_REF of trim a side and took 1.27 mW at
   tt. The tracking bias now adds three eighths of I_REF to half of I_A, so
   the loads source 16 I_A + 12 I_REF and the trim is 4 I_REF again. The thd
   bench reads 1.17 mW at tt.

Auxiliary amplifiers
--------------------

Folding sinks out of saturation
   The common-gate devices first shared one gate voltage with a cascoded
   reference, so the sinks sat at 0.18 V against a saturation voltage of
   0.24 V. Their output conductance limited the main loop gain to 30 dB at
   1 MHz. IBIAS now flows through a stack of two diodes. The lower one
   biases the sinks and the upper one the common-gate devices, which lifts
   the folding nodes to 0.22 V at tt and 0.28 V at ss_cold.

Main auxiliary loops at 36 degrees
   The first main amplifier crossed over at 90 MHz with 36 to 41 degrees at
   tt. Two things caused it. The gm stage's output pole takes the Miller
   capacitance of the cascode gate away above about 10 MHz, which puts a
   zero into the loop and flattens its gain. The pair at L = 2 um then added
   35 degrees of its own lag at 50 MHz. The pair is now 32/1 um at 5 uA, the
   common-gate devices carry 7.5 uA, and 40 fF at the output holds the
   crossover between 43 and 56 MHz. The main loops then had 69 to 78
   degrees at tt. In the clean-clone CI run of commit e15270f they read
   64.3 to 65.8 degrees at tt and 61.8 at ff_hot and code 0, where
   they cross over at 19.3 to 19.8 MHz.

Main amplifier's mirror starved its common-gate device at ss_cold
   The 2/0.5 um mirror diode needed almost 0.7 V at ss_cold, which left the
   common-gate device on its side with 0.1 V and put 1.7 mV of systematic
   offset on the main drains, against 0.6 mV on the replica drains. The
   12 dB gain read -0.46 dB at ss_cold. The mirror is now 6/0.5 um, the
   offsets differ by about 0.3 mV, and the gain reads -0.38 dB. The replica
   amplifier's mirror was widened the same way, and its compensation grew
   to 0.15 pF to hold loop B above 60 degrees at ff_hot.

Main auxiliary amplifier gain held near 58 dB by the NMOS devices
   With a long PMOS output device the main amplifier still read only
   58 to 59 dB in place, because the kit's NMOS devices have an Early
   voltage of only 1 to 5 V. The common-gate devices multiplied the
   folding-node resistance only about 25 times. The folding sinks now have
   their own short, wide NMOS cascodes, biased from two rppd taps in the
   IBIAS leg. An in-place measurement of v(CG)/v(D) at 10 kHz, from a
   deck that is not committed, reads 61.7 to 63.2 dB at tt, ss_cold and
   ff_hot.

Folding nodes too high for the input pair at ff_hot
   The first tap values put the folding nodes near 0.36 V. That left the
   pair 0.15 V at ff_hot and halved its output resistance there. The lower
   tap now holds the sinks just above saturation at every corner, and the
   upper tap leaves the sink cascodes about 0.1 V.

Common-gate current set by a difference of two currents
   The common-gate current is the sink current less the pair current, so a
   small change of the tail ratio moved it from 1.8 to 7 uA across trials.
   At 7 uA the mirror diode took the headroom of its common-gate device at
   ss_cold, and at 1.8 uA the gain fell at ff_hot. The sink ratio and the
   tail leg now give about 5 uA at every corner.

Main auxiliary loop at 55 degrees at code 0 and ff_hot
   With an L 6 output mirror the mirror pole sat near 3 MHz, and its doublet
   together with the gm stage's output pole at code 0 left loop p at
   54.8 degrees. A larger output capacitor alone gained only 2 degrees. The
   mirror is now L 8, which moves its pole lower, and the output capacitor
   is 14 by 14 um. The loops then read at least 61.6 degrees.

Replica loop B at 32 degrees with a slow inner loop
   A first replica aux amplifier with its tail from a PMOS source crossed
   over near 5 MHz. Loop b is measured with the replica loop closed, so it
   also carries the replica loop's own path, which grows as about
   2.35 MHz over f. The inner crossover was then held near 10 MHz, and a
   series resistor with the compensation capacitor added a zero near
   16 MHz, which gave 62 to 68 degrees on loop b. The resistor has since
   grown, as the note on the drawn ports tells.

Replica aux mirror sized for offset was too slow
   A mirror sized for low offset put its doublet near 10 MHz and cost about
   10 degrees at the crossover. The mirror is now very large and slow
   instead (48/12 um), with its pole near 1 MHz, so the loop runs on the
   direct half alone and the mirror's offset hardly counts.

Replica aux folding nodes and sinks out of saturation
   In the first bias scheme of the replica aux amplifier the folding nodes
   sat too high for the D-side common-gate device and the sinks. The
   common-gate gates now sit on the tail node, so each pair device keeps one
   common-gate VGS across it at every corner. A sink reference stacked as
   two diodes above the tail had no headroom and the operating point
   failed, so it now feeds a single diode.

Main auxiliary amplifier's tail copied its bias leg's noise
   A per-device noise summary at tt and 12 dB put 88% of the input noise
   power in the main auxiliary amplifiers: 45% in the pair, 18% in the tail
   and its bias leg, 15% in the folding sinks and 9% in the mirror. Their
   input noise reaches the macro's input 3.5 times larger. The tail copied
   its bias leg twenty times, and the slow L 8 mirror passed most of that
   common-mode current at 1 MHz. A 7.3 pF NMOS capacitor on the tail gate
   now filters it, and the pair carries 18.6 uA a side instead of 13 uA.
   On commit c7038af the noise bench reads 72 nV/rtHz at tt, 77 at ss_cold
   and 63 at ff_hot, down from 86, 91 and 75. The IBIAS and reference share
   rose from 4.5% to 11%, since the unfiltered tail had cancelled part of
   it. The transconductor alone (loads, input devices and trim sinks) sets
   a floor of about 25 nV/rtHz.

Input noise of 50 nV/rtHz out of reach within the power limit
   Diagnostic decks at tt gave 69.5 nV/rtHz at 1.207 mW, 62.8 at 1.266 mW
   and 58.3 at 1.335 mW for pair currents of 21.5, 31 and 44.6 uA.
   Extrapolated, 50 nV/rtHz needs about 66 uA per pair device and 1.44 mW,
   above the 1.4 mW limit, so two single-ended folded amplifiers cannot
   reach it. A fully differential auxiliary amplifier that serves both sides
   would roughly halve the noise at the same current.

First noise sizing starved the common-gate devices at ff_hot
   The larger tail grows faster than the sinks at ff_hot and left the
   common-gate devices 2.5 uA, with 61.1 degrees at code 0. The sinks went
   to 45 um, the tail to 52 um and the compensation capacitor to 15 um
   square, which gives 4.2 uA and 64.2 degrees.

Start-up record still drifting at 7.5 us
   With 1600 um2 sinks in the replica aux amplifier, their reference node
   settled through a 0.9 uA diode with a time constant near 1.5 us. The
   sinks are now a quarter of that area and the reference carries 1.7 uA,
   and the startup bench settles in 3.0 us at ss_cold.

Replica loop B printed 415 degrees
   The continuous phase of loop B started one turn away, so the bench
   printed 415 instead of 55 degrees. The loop benches now wrap the margin
   into -180 to 180 degrees before they print it.

Replica loop B at 56 degrees with its ports' wire drawn
   With each loop's two ports drawn 1.4 to 2.8 um apart, loop B read 55.9 degrees at ff, 0 C, 1.08 V and code 2, against the 60
   aimed at, and 60.5 at ff_hot. Its phase still rose from the replica
   loop's path at its 7.1 MHz crossover and peaked only near 15 MHz. A
   smaller capacitor moves the crossover up into that rise but takes loop A
   into its own lag above 20 MHz. In diagnostic decks on the same
   extraction, a 10 by 10 um capacitor gave loop B 59.0 degrees and loop A
   55.5. The zero resistor is now 46 kohm (rppd 0.5 by 90 um) in place of
   26 kohm, which moves the zero from 16 to 9 MHz and helps both loops.

   With that resistor, on the core before the source vias of the drawn
   core's notes, loop B read 71.2 degrees at that crossing and code 2, and
   its worst mismatch sample over the four codes read 70.3. The
   crossing's least margin is then main loop P's at code 0, 66.4 degrees
   with mismatch off and 66.0 in sample 9, which the project's row
   pm_aux_crossing holds. 10 fF more from CGB to VSS, in a copy of the bench
   that is not committed, takes loop B at codes 0 and 2 to 69.4 degrees and
   to 68.6 in its worst sample. At tt, ss_cold and ff_hot loop B reads 74.6
   to 86.7 degrees and loop A 80.9 to 85.0. The main loops, at least 62.8
   degrees at ff_hot and code 3, and the replica loop, 80.2 to 88.8 degrees,
   move by less than 0.3 degrees.

Transconductor and load
-----------------------

Trim sinks copied the CMFB diode at the wrong ratio
   Channel-length modulation moved the 4 to 1 trim ratio to about 6 to 1,
   which pulled the outputs low. The trim sinks now have cascodes and the
   same finger width as the CMFB diode.

PMOS loads too soft at code 3
   Loads with about 100 kohm of output resistance shunted R_half and gave
   -0.35 dB at 12 dB. The loads and their cascodes went to 320 um at
   L = 0.5 um and later to 640 um at L = 1 um (see the systematic gain
   error above).

Load taps fitted to the wrong switch resistance
   The rppd heads and contacts add about 70 ohm to each segment, not the
   39 ohm that the first tap table assumed. The tap values were fitted
   again against the simulated gain at each code.

Output common mode 100 mV off after the 85/15 split
   Biasing the loads at a fixed 85% of the branch current left the CMFB
   with the whole spread of I_track against the branch current, and the
   output common mode moved by about 100 mV across corners. The loads now
   follow the replica's currents (16 I_A + 12 I_REF) and the trim sinks
   take 4 I_REF at balance, so the load current follows the branch current
   by design and the CMFB corrects only what remains. What remained held
   the output common mode 30 to 55 mV above VOCM (next note).

Output common mode 30 to 55 mV above VOCM
   Two things held it there. The CMFB's pair was degenerated by 20 kohm, so
   it turned only 0.125 mS of trim current per volt at the centre tap into
   the loads. And the tracking loads sourced 3 to 12 uA more than the branch
   current and 4 I_REF, from two copies in the tracking bias: the NMOS diode
   cascode XNTC sat in triode under VBNC, which put its copy 0.4 to 2% high,
   and the I_REF copy XIR had 12 um fingers against the 16 um fingers of
   XIX, which put it 1.5 to 1.9% high. The pair is now undegenerated, XNT is
   8/16 um so that its cascode stays saturated, and XIR is built of 16 um
   fingers. On commit 7a0f2cc the ac bench reads +0.2 mV at tt, +5.8 mV at
   ss_cold and -5.9 mV at ff_hot, and -12.5 to +19.7 mV (sigma 8.6 mV) over
   the 30 mismatch samples at ss_cold, against 0.500 to 0.667 V before.

Output common mode 32.7 mV off in one mismatch sample
   With the three blocks' changes together, sample 12 of the 30 at ss_cold
   read +32.7 mV in the clean-clone run on commit 1835d06, against the
   project's 30 mV row. The breakdown script put 4 to 6 mV of sigma in the
   CMFB and 4 mV in the tracking bias. The CMFB's VBT diode was one
   2/0.5 um device, whose threshold spread reached the trim current through
   the 4 to 1 ratio. Four times the width at the same L moved the output
   common mode at ff_hot to -21.9 mV, since the lower VBT gave the short
   PMOS mirror another drain voltage. The diode and the trim sinks are now
   at L = 1 um with the same W/L, and sample 12 reads +28.0 mV with the
   corners within 5.6 mV and the CMFB loop at 68 degrees or more. A studies
   run of loop_cmfb over the same 30 samples on commit 438e0dc reads 66.5
   degrees or more.

CMFB loop at 60 degrees without degeneration
   With the degeneration gone the CMFB loop crossed over near 40 MHz at
   code 3 with 60 to 61 degrees. Its PMOS mirror went from 8/1 to 4/0.5 um,
   which gave 70.7 degrees, and its pair from 20 to 14 um, which gives 77.9
   degrees and 71.4 degrees in the worst mismatch sample for 0.8 dB less
   loop gain. A tracking diode of two by two stacked devices was also tried
   for matching. It read -13.8 mV at ff_hot and -15.6 to +27.9 mV under
   mismatch, worse than the single diode, and was taken out.

THD read at the wrong swing
   The thd bench drove a fixed input amplitude, so the output was 0.571 Vpp
   at ss_cold and 0.589 Vpp at tt on an earlier circuit, and under mismatch
   the gain spread moved it further. The bench now sizes its tone from the
   gain at 1 MHz in a short AC run, resizes it once if the swing is more
   than 0.5% off, and prints the output swing, which the project's own rows
   hold to 0.6 Vpp within 1%.

THD at ff_hot 9 dB lower with the common mode at VOCM
   Once the output common mode came down to 0.55 V, THD at ff_hot fell from
   -63 to -54 dB. At the 0.396 V output trough the regulated NMOS cascode
   XCP needs 0.276 V across it and gets 0.264 V. In a copy of the deck THD
   read -51.6 dB with VOCM at 0.535 V and -56.4 dB at 0.565 V. The -52 dB
   aim holds at ff_hot with 2 dB to spare, so the cascodes were left as
   they are.

Power-down and control
----------------------

Power-down current 1.28 uA at ff_hot
   Two parts drew most of it. The clock-gate cell's own latch toggled with
   CLK and drew 0.58 uA, and the 200 um header at minimum length leaked
   about 0.3 uA. CLK is now gated by an AND cell, whose output cannot move
   while PD is high, and the header is 400 um at L = 0.3 um. The bench now
   reads 0.46 uA at ff_hot.

System bench stopped at ff_hot
   The system bench saved its transient at 5 ns steps, which is coarser than
   the 4.5 ns that the gain measurement accepts at 1 MHz. At 4 ns the ff_hot
   run then stopped with "timestep too small" at the IREF node, each time on
   a different CLK edge. The bench now limits the step to 1 ns.

Operating point failed in power-down
   The wake-up bench at ss_cold and one mismatch sample of the ac bench
   stopped in their operating point, where the powered-down nodes float. A
   1 Tohm shunt on every node, set in the sign-off configuration, lets both
   converge and adds about 1 pA a node.

Power-down operating point failed at ss_cold after the revision
   With the larger bias units and the new auxiliary amplifiers, the system
   and wake-up benches stopped in their initial operating point at ss_cold,
   with trouble on the IREF node. Nothing sank the reference current while
   VDDA was off, and the bench's reference was a current source into
   10 Mohm, so the pin could float far above VDD. dawva_bias now clamps IREF
   to VSS while ENB is high, and the benches take IREF from a PMOS mirror on
   the reference supply, so the pin cannot rise above that supply.

Reset left a third of the output across the short
   The reset switch was one NMOS of 20/0.13 um. At the 0.55 V common mode
   it left 24 mV steady and 75 mV at its peak at ss_cold while RST was
   high. A 120/0.3 um NMOS alone left 0.81 mV steady but 36 mV while the
   loads start and pull the outputs up to 0.78 V. A transmission gate of
   120/0.3 um and 40/0.3 um, with its own inverter on VDDA, now holds the
   short. In the clean-clone sign-off run on commit 438e0dc the wakeup
   bench prints at most 3.0 mV during reset, at ss_cold.

Operating point lost at ss_cold after the reset and CMFB changes
   The transmission gate, the undegenerated CMFB and the new main
   auxiliary amplifier each broke the power-down operating point of the
   wakeup, startup and system benches at ss_cold. Gmin and source stepping
   had already failed for the earlier circuit, which the transient
   operating point in 100 ns steps had saved. The three benches now fall
   back to a transient operating point in 10 ns steps (optran), which
   converges at every corner.

Power-down current up to 0.62 uA at ff_hot
   With the transmission gate the powerdown bench reads 0.62 uA at ff_hot,
   up from 0.47 uA and above the 0.6 uA that the plan budgets, within the
   1 uA row. RST stays high in power-down, so the reset gate's 120/0.3 um
   NMOS has VDD on its gate, and a copy of the deck with that gate tied to
   VSS read 0.46 uA. Driving the gate from a second inverter on VDDA gave
   0.46 uA, but the system bench then lost its time step at 0.68 us at
   ss_cold in the clean-clone run on commit 1835d06, so the driver was taken
   out again and the leakage stands.

Long transients took 12 to 18 minutes each
   The system, startup and wakeup benches took 12 to 18 minutes each on one
   thread, so a whole run spent 147 CPU minutes. Device evaluation is 87%
   of their time, the sequencer holds 966 of the 1262 transistors, and
   ngspice takes about a dozen steps at each CLK edge. A reltol of 1e-3 or
   3e-4, trtol 20, the KLU solver, smoothed CLK edges and a 4 ns step each
   lost the run on a CLK edge. The startup bench now runs its four rail
   starts as a second circuit without the clocked sequencer, the operating
   point falls back in 10 ns steps, and the wakeup run ends at 6.25 us.
   In the clean-clone sign-off run on commit 438e0dc the long runs take 365
   to 699 s at the three corners, and the whole run 94 CPU minutes.

Bias starts from the rails not simulated
   Starts with VBNC held at VSS or at VDD were tried in the startup bench.
   Their operating point fails, and ngspice's transient fallback ignores
   .ic, so they were dropped. The supply ramp starts the bias from zero
   current, and the startup bench prints the time from EN until the XP0
   branch current and VDSREF are within 1% of final for the supply start and
   both integrator starts.

Wake-up under mismatch lost three samples
   ``make wakeup-mismatch`` ran the wakeup bench over the 30 samples at
   ss_cold on commit 438e0dc. Every operating point converged, through the
   transient fallback. Samples 6, 9 and 20 stopped mid-run with "timestep
   too small" at a CLK edge, on the CLK or the reference line's node, at
   1.45 to 3.18 us. The other 27 samples settle in 3.018 to 3.036 us, within
   the 5 us row, with at most 3.6 mV of differential output during reset.
   The cause of the lost time steps is not
   found, and the item stands on the pending list.

   On the drawn core of commit 65e0ac3 the same target (``J=6``) settled the
   nominal run in 3.040 us and 13 samples in 3.038 to 3.054 us, with 2.7 to
   3.8 mV of differential output during reset. Sample 3 stopped at 1.55 us
   with "timestep too small" at a CLK edge on the gate node of the bench's
   reference mirror, which an ideal 10 uA source drives into the gate
   capacitance of its two 8/2 um devices alone. That node is the likely
   cause here too, and a capacitor on it is not built. Samples 8, 9 and 10
   ran past signoff's 30 minutes a run while the machine also ran CI, and
   the run was stopped before samples 18 to 30 to leave the machine to the
   final CI run.

Time step lost at CLK edges
   With the wider mirrors in the auxiliary amplifiers, the system, wake-up
   and startup benches stopped with "timestep too small" at CLK edges, on
   the CLK, IREF and input nodes. The benches drove CLK through 50 ohm into
   bare gates and fed IREF into a node with almost no capacitance, so each
   edge left ngspice with a stiff step it could not resolve. The bench parts
   now put 20 fF of pin and wire on CLK and 200 fF on the reference line, and
   the three benches run to the end at tt, ss_cold and ff_hot.

Pins fed the switched-off rail
   The powerdown bench read only the current into VDD, 0.62 uA at ff_hot,
   but the node file of the CI run of commit fbc08a8 showed 6.4 uA drawn
   from the input common-mode source and 20.2 uA from the reference's
   supply at ff_hot, at least 10 uA of it through IREF into its clamp to
   VSS. The inputs reached Rref through the common-mode sense resistors and
   lifted GB above the switched-off VDDA, so the drain of XITC conducted
   into its well and held VDDA at 0.27 V. IREF now enters through a
   transmission gate whose NMOS gate EN comes from an inverter on VDD, the
   mirror line VBN and the cascode line VBNC sit at VSS, and an NMOS switch
   whose gate is VDDA opens the common-mode sense. The bench now prints each
   external source's average current as a magnitude, with the reference's
   supply at VDD and 30 mV either side. Run on commit 65e0ac3 with
   ``signoff sim`` at one corner each, the worst sum reads 0.71 uA at
   ff_hot, 0.60 uA of it into VDD, and 0.010 uA at ss_cold, and VDDA stays
   below 0.11 V. The same bench on the circuit of commit e24cb36 read
   10.17 uA from the reference and 1.34 uA from the input common mode at
   tt.

Output common mode closer to its mismatch row with the sense switch
   In the clean-clone CI run of commit e15270f the worst mismatch sample of
   the output common mode reads +28.9 mV against the row's 30 mV, where the
   run of commit 12fc383, before the power-down switches, read +20.2 mV.
   The cause is not yet split out. The new switch XCS carries the imbalance
   of the I_REF copies into CMI, and its gate has only about 0.42 V of drive
   over the input common mode at ss_cold, so its resistance is the first
   suspect, and a wider or shorter switch the first fix to try.

Drawn core
----------

The first GDS from ``layout/dawva_amp.py`` failed DRC on four rules. A
single-finger device's drain bar on Metal2 was a 0.3 um square, below the
0.144 um2 minimum area, so the bar is now at least 0.5 um long. The Via1 of
each tie's riser sat 0.045 um from the end of the tie's Metal1 strip, inside
the endcap enclosure, so the riser slots moved inward. The Rref segments
were 4.593 um long, off the 5 nm grid, which put their PCells' polysilicon,
contacts and implants off grid. They are now 4.595 um in the schematic and
the layout. That lengthens both halves of Rref by 0.04% and moves the gain
by about 0.004 dB.

When the trunks first moved from the right edge into the rows, each track
was cut at its trunk, so a riser beyond the trunk had no track under its
Via3. LVS found 170 nets against 89. Each track now spans all its risers
and its trunk.

The first extraction cost the loops much of their margin. At tt the main
auxiliary loops fell to 55 degrees, replica aux loop B to 52.5 and the CMFB
at ss_cold and 12 dB to 57. Every net ran on a track to a trunk region at
the far right of the widest row, so the triode drain DP carried 510 fF of
wiring, and the cascode gates CGA_LOOP and CGB_LOOP, on neighbouring tracks
for over 100 um, were coupled by 27 fF. The auxiliary amplifiers now sit on
both sides of the input array and the cascode row, the CMFB and the trim
sinks sit beside the loads, and each trunk runs on Metal5 over its own
devices, on the free slot nearest the middle of its risers. The track pitch
went from 0.6 to 1.0 um and the trunk pitch to 1.4 um. DP then carried
125 fF and the two cascode gates 5 fF of coupling. The margins on the
extracted core are in the README.

Magic extracts each finger as its own device, so the extracted core has
532 MOS devices where the schematic has about 150. The wakeup bench at tt
took 14.4 minutes on it, against 7.5 on the schematic. ``make extract``
therefore merges each group of parallel fingers, those with the same gate,
bulk, source and drain nets and length, into one device with the summed
width, ``ng`` the finger count, and each junction's area and perimeter on
the node that it belongs to. Devices whose four terminals are all one net,
the dummies, are left out. Every capacitor stays. The merged netlist has
101 devices and ran the same wake-up in 8.7 minutes on the first
floorplan. The kit scales each device's threshold mismatch with its whole
area, so one merged device of 16 input units draws the same spread as the
mean of 16 units. signoff takes this netlist through the cell's
``extracted`` key and compares it with the schematic.

The ac bench read replica A's saturation voltage and the CMFB pair's
currents from device parameters, and the startup bench set the integrating
node by its hierarchical name. Extraction renames both the devices and the
nets inside the blocks, so the monitors read a floating node, 1.06 for
VDS over VDSsat. The replica gates GA and GB, the integrating node X and
the CMFB's diode nodes are now ports of their blocks, joined at the drawn
core's own level, where the schematic and the extraction give them the same
name. The ac bench copies their voltages onto devices of its own without
mismatch and reads those.

A review of that first drawn core found that every net, the supplies
among them, was one 0.3 um wire with single vias fed at one label, that
replica A and B sat in different rows 18 um apart along the VSS trunk, that
all five MIM capacitors sat on top, far from their amplifiers, and that the
two ports of each loop were labelled up to 528 um apart. The supplies now
have 1.6 um tracks, 3 um Metal5 straps every 40 um and TopMetal1 rails with
the pins. A and B sit side by side at the centre of a 4 by 10 array, the
four compensation capacitors sit beside their amplifiers, and each loop's
two labels sit at one height, 18 to 197 um apart. The design review lists
every finding.

Placing each loop's two trunks first and side by side brought the labels to
1.4 to 2.8 um apart, and 35 um for VDSREF. On that layout the clean-clone
run of commit d5900a0 lost the system bench at tt, with "timestep too small"
at 5.013 us and trouble on IREF, just after a gain code change. The change
was taken back at the time. The replica loop now opens at its follower's
output, before VDSREF reaches the four auxiliary amplifiers, so VDSREF's two
trunks start together too, and every label pair is 1.4 um apart. On that
layout the system bench at tt keeps its time step (``function_typical`` in
the CI run that the README names).

On that core the CMFB kept 59.6 degrees at ss_cold and 12 dB, and the
studies configuration's mismatch run of loop_cmfb at ss_cold read 53.9
degrees in its worst sample, with 3 of 60 runs under 55. The ADC load gives
each output only 0.1 pF to ground, and the output common-mode node is the
CMFB's dominant pole. A 200 fF MIM capacitor from each output to VSS in
dawva_gm took the worst sample to 59.1 degrees in a diagnostic deck, and the
bandwidth at 12 dB and ss_cold from 5.86 to 5.60 MHz.

The merged netlist and Magic's own do not give the same junction
capacitance. Magic writes each finger as a device of one finger whose
perimeter includes its gate edge, while the merged device, like the
schematic's, gives the kit's model the whole device's area and perimeter
with ``ng`` fingers. A 640/1 um PMOS drain reads 421 fF in Magic's form and
359 fF in the merged form at 1 MHz and tt, and the kit's own multi-finger
junctions, with no areas given, read the same 359 fF. The merged form is
therefore the kit's treatment of a multi-finger device. On Magic's netlist
of the same cell the bandwidth at ss_cold reads 5.78 MHz against 5.86 on
the merged one, before the common-mode capacitors, and a loop_cmfb deck
with every wire capacitor removed read 67 degrees against 59.

signoff signs the drawn core off on a capacitance-only extraction, as the
specification asks, so no row sees the wiring's resistance. A run outside CI
with ``parasitics = "rc"`` on the core of commit 68ebc76 read a gain error
of -1.34 to -1.50 dB at every code and corner, and THD of -45.5 dB at tt.
At the operating point the triode drain DP spread from 86.7 to 119.9 mV
over its 0.3 um wires, against VDSREF near 90 mV. DP, DN, OUTP, OUTN and the
load cascode sources then got 1.6 um tracks and trunks with via arrays. The
same run on commit c0deec7 reads -0.78 to -0.86 dB and an output common
mode 33 mV below VOCM at tt, still outside the rows. Moving the tracking
diode XDL and its cascode into the load rows took the common-mode error to
-45 mV in the same run, so they went back to the replica's PMOS row. The
GDS built from commit 7029b3a is the same as that of commit c0deec7
(KLayout's strmxor), so these figures stand for the core that the
real-number model was fitted to. The core was then redrawn as the following
paragraphs tell.

A diagnostic deck (not committed), which runs the operating point of the ac
bench's circuit and one ac point at 1 MHz on the resistance extraction at tt
and 12 dB, split that core's -0.78 dB as follows. The main triode units
matched the replica within 1.5 mV of VDS and their sources moved by 0.16% of
the input, so the transconductor itself lost only about 0.1 dB. Rref read
6.5% high. Each of its 16 segments reached the next through two via stacks
and a track, about 90 ohm a joint, while the model of each segment with
``postsim=1`` leaves out only its contacts. The PMOS copies of I_REF read
6.6% low, since VDDA at the replica's PMOS row sat 5 mV below the pin where
the bias block makes VBP, and the NMOS sink XIB read 2.9% low. Half of Rref's
current comes from each, so the copy into X and the current through Rref
disagreed by about 2%. The segments are now joined head to head on Metal1,
which took the same deck from -0.78 to -0.34 dB.

The supplies then moved onto TopMetal2 bands, each over a Metal5 strap and
tied to it every 30 um, which cut the VDDA spread across the cell from 6.4 to
1.6 mV and brought every I_REF copy within 1.3% of the capacitance-only
figure. The first ties between strap and band failed DRC rule TV1.d, since
a row of three TopVia1 left 0.39 um of TopMetal1 enclosure against 0.42, so
each tie now has two columns. The loads and their cascodes became 32 units
of 20 um, each with its own source via stack as the tracking diode has, and
XDL and XDLC sit in the middle of the load rows on the loads' VDDA track. With the triode drains
sensed at one unit's drain bar (below), the deck read -0.175 dB and an output
common mode 4.5 mV low.

The drains DP and DN were sensed at the far end of their trunks, and their
VDS differed by 1.1 to 1.4 mV, which left 16 to 20 mV of differential offset
at the outputs. Each drain, and each replica drain, is now sensed by its own
wire from the drain bar of one unit near the centre of the array to the
auxiliary amplifiers' inputs, and the offset fell to 1.1 mV. The replica
gates had the same fault. XIBC sits beside the array, so the current of GA
ran 500 um down a 0.3 um trunk from the end of Rref, and XTA's gate tapped
that trunk at the array, which put 2.4 mV, about 236 ohm, in series with Rref
on that side and 0.9 mV on GB's. The gates of XTA and XTB are now sensed at
the end heads of Rref, and the currents of XIBC and XITC enter by a Metal1
stub beside each head. The deck then read -0.017 dB and -2.9 mV.

With each loop's two trunks placed first and side by side, the labels of
CGP and CGP_LOOP still came out 11.2 um apart, because the driving trunk's
slot lay between the keep-outs of two supply straps. The driving trunk now
takes the nearest slot whose right neighbour is also free, so every pair is
1.4 um apart.

On the core with Kelvin sense and one via a level under each source, the
study's ac bench met its rows at ss_cold
and ff_hot, but its thd bench read -44.9 dB at ff_hot, against -54.6 dB on
the capacitance-only extraction. The third harmonic grew while a DC sweep of
the same two netlists gave the same curvature, so the loss was dynamic, and
the main aux loops' gain at 1 MHz fell by only 1.1 dB. Each triode unit's
source reached VSS through one via a level, about 35 ohm, and the signal
current moved each unit's VGS and VDS through it. Every source on the
branch nets and the supplies now has two by two Via1 and Via2, and every
riser of those nets lands on its track with three Via3. A side's
differential source resistance fell from 2.17 to 0.95 ohm, and THD at
ff_hot to -46.7 dB. The same thd run at ss_cold did not finish within
signoff's default of 30 minutes, so the study's configuration allows the
ac bench 90 minutes and the thd bench 120.

The resistance extraction's operating point at ss_cold failed by gmin and
source stepping, and ngspice's transient operating point then ran for tens
of minutes. With 1 Tohm shunts the study's ac run at ss_cold and 12 dB
failed there, and with 10 Gohm shunts runs at ss_cold were still in their
transient operating point after 40 minutes. Nodesets at the main nets, from
the capacitance-only operating point, let source stepping converge after 12
minutes. With ngspice's KLU solver and no nodesets, source stepping
converged and the whole ac run at ss_cold and 12 dB took 2 minutes, with the
same output common mode to 0.01 mV. Every analysis solves its operating
point afresh, so a thd run holds three or four of them. The study's
configuration now solves with KLU and 10 Gohm shunts and sets no
nodesets. KLU stays out of the sign-off, since it breaks .noise.
``make resistance-extraction J=4`` on commit b949480 then ran in 6.5
minutes and met every row at every corner. The run on commit 65e0ac3, with
the power-down switches drawn, met them too, as the README lists.

CI missed its budget of 25 minutes and 120 CPU minutes on the redrawn
core. The clean-clone CI run of commit b949480 took 28.6 minutes and 171
CPU minutes. Its nine runs of the system, wakeup and startup benches took
692 to 1036 s each, about 125 CPU minutes together, and they are the nine
runs that carry the sequencer. The redraw is not the cause. On one machine,
run beside each other, the system bench at tt took 929 s on the GDS of
commit 3d98ef7 and 974 s on the redrawn core. A profile of its first 1.2 us
gave 14,192 Newton iterations with CLK reaching the sequencer and 4,385
with CLK held low, so each CLK edge costs about 240 iterations. Matrix
loading took 88% of the time, and the sequencer's 20 flip-flops and 60
gates hold 966 of the 1,096 transistors. The number of iterations was the
same with itl4 at 50, and a reltol of 1e-3 lost the run on a CLK
edge, as it had on the schematic.

Three changes cut the lone runs at tt. The clocked benches skip gmin
stepping, which failed at tt and ss_cold after about 45 s, and their
transient operating point now runs for 1 us. That took the operating point
of the system bench from 75 to 20 s at tt and from 61 to 14 s at ss_cold.
The system bench caps its step at 4 ns, inside the 4.5 ns that
measure.gain accepts, which took it from 974 to 752 s in runs beside other
work and moved each code's gain error by less than 0.0001 dB. The thd bench
caps its step at 2 ns, which moved THD by 0.002 dB at tt and cut its run
by a quarter. A 4 ns cap moved THD at ff_hot by 0.02 dB. In CI, with eight
runs at once, each run takes about 30% longer than alone, and with nine
long runs on eight cores one core runs two of them. In the run of commit
b949480 the third startup run started 867 s into the specification step.
Listing the clocked benches first in the configuration, on commit 12fc383,
did not move it, since signoff starts its runs in the order of the
specification's rows, so that order was taken back. The clean-clone run of
commit 12fc383 took 29.7 minutes and 186 CPU minutes, 9% more CPU time than
the run of commit b949480 with the same circuits and benches. The pending
list holds the item.

You run the study with ``make resistance-extraction``, outside CI, on the GDS
that ``build/layout`` holds. It runs the ac, thd and wiring benches of the
resistance-extraction configuration at tt, ss_cold and ff_hot. The summary
that follows gives, for each corner, the worst gain error and output common
mode of the four codes and THD at 12 dB against their sign-off rows, and the
wiring bench's figures. The target fails when one of the three rows is
missed.

The wiring bench takes the operating point of the macro as the ac bench sets
it up at 12 dB. It finds the triode units in the extracted netlist by their
gate net and the sense point of each drain net by the gate pieces of the
auxiliary amplifier's input device. For each main side (p, n) and replica
device (a, b) it prints the units' drain current, the mean rise of their
sources above the VSS pin, that rise over the drain current, and the units'
mean drain voltage less the sense point's. The rise over the current is
mostly VSS wiring that the groups share, so it does not measure
degeneration. A second operating point with a 5 mV differential input step
gives what does. A side's differential source resistance is the change of
the two sides' mean source difference over the change of their current
difference, and the replica's own lead is the difference of A's and B's
source rises over the difference of their currents. The plan asks for the
former under about 2 ohm, or the latter at 16 times it. On the core with
one via a level under each source, the bench read 2.17 and 36.1 ohm at tt. The study's figures on the final core are in the README.

In the analog configuration, listing the bias block and the load string as
cells with no layout left the bandwidth row unmeasured, so the ac bench
reads their schematics itself and only dawva_amp is listed there.

Crossings
---------

``make crossings`` runs each block's shortest bench at seven crossings of the
specification's ranges, from the studies configuration. The table gives the
worst figure of each bench at each crossing, from the run on the extracted
core of commit c0deec7, with the powerdown bench rerun after its operating
point fallback changed (below). Every row that the specification sets holds
at every crossing. The wakeup, startup and system benches are not run there,
since each takes 6 to 13 minutes.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 11

   * - Figure
     - ss, 70 C, 1.08 V
     - ff, 70 C, 1.08 V
     - ff, 0 C, 1.08 V
     - ss_cold, passives bcs
     - ff_hot, passives wcs
     - tt, passives wcs
     - tt, passives bcs
   * - Gain error, dB, worst code
     - -0.060
     - -0.033
     - -0.072
     - +0.051
     - -0.080
     - -0.086
     - -0.076
   * - Bandwidth at 12 dB, MHz
     - 5.48
     - 7.61
     - 7.76
     - 7.89
     - 5.40
     - 5.53
     - 7.81
   * - THD at 0.6 Vpp, dB
     - -55.2
     - -52.1
     - -63.2
     - -63.6
     - -56.4
     - -66.8
     - -65.4
   * - Aux loops, degrees
     - 63.2
     - 59.9
     - 55.5
     - 60.3
     - 63.9
     - 63.7
     - 59.8
   * - Replica loop, degrees
     - 84.4
     - 88.5
     - 86.2
     - 84.2
     - 84.5
     - 82.5
     - 86.5
   * - CMFB loop, degrees
     - 64.5
     - 68.1
     - 68.0
     - 65.3
     - 66.4
     - 64.4
     - 65.1
   * - Output common mode less VOCM, mV
     - +5.0
     - -7.3
     - -4.2
     - +6.4
     - -11.1
     - -0.8
     - +0.9
   * - Power-down current, uA
     - 0.013
     - 0.426
     - 0.061
     - 0.002
     - 0.620
     - 0.034
     - 0.034
   * - Highest node in power-down, V
     - 1.083
     - 1.082
     - 1.082
     - 1.135
     - 1.322
     - 1.203
     - 1.203

The margins that fall short of the aims are these. Replica aux loop B has
55.5 degrees at ff, 0 C and 1.08 V at code 2, below the 60 degrees aimed at
and 0.5 degrees above the specification's 55. On the schematic it had 59.2
there, and the extracted wiring of its output and its cascode gate takes the
rest. A larger zero resistor has since raised it to 71.2 degrees (see
Auxiliary amplifiers), and the crossings were not rerun. THD at
ff, 70 C and 1.08 V is -52.1 dB, 0.1 dB inside the stretch row, since the
regulated cascodes are short of headroom at the output trough there (see THD
at ff_hot above). Bandwidth at ff_hot with wcs passives is 5.40 MHz, since
the rppd load is then high and the common-mode capacitors add to it.

The powerdown bench at ss, 0 C with bcs passives first lost its operating
point, and the default transient fallback stopped with "timestep too small".
It now falls back in 10 ns steps, as the wakeup bench does. Its highest node
there is then an internal node of a control-logic cell, xctrl.x_094_, at
1.135 V, 55 mV above VDD and inside the VDD + 0.1 V of the specification. The
other crossings read as before, with the clock gate's internal node highest,
within 3 mV of VDD.

Real-number model
-----------------

The model bench fits the model to the extracted core at each corner, then
runs the model in Icarus and compares both small-signal. Over the 30
mismatch samples at ss_cold (``signoff sim signoff/dawva.toml model
--corner ss_cold --samples 30`` on commit d00591e) the model's 12 dB gain
lies 0.010 to 0.012 dB below the transistors' at 1 MHz and 0.022 to 0.025 dB
below at 5 MHz, while the transistors' own 12 dB gain spreads from 11.81 to
12.16 dB. The reset settling reads 133 to 135 ns and the third-order
coefficient 0.43 to 0.68 per V². At the seven crossings of the studies
configuration, run on the same commit with ``--samples 0``, the model lies
0.016 to 0.035 dB below the transistors at 1 MHz and 0.027 to 0.178 dB
below at 5 MHz. The largest band-edge gap is at ff, 70 C and 1.08 V, where
the transistors' 12 dB response stays flatter below its 3 dB point than one
pole does.

Model compared at 0.6 Vpp against a small-signal gain
   The first model bench measured the model with its 0.6 Vpp tone, where
   the third-order term compresses it, against the transistors'
   small-signal AC gain. At ff, 70 C and 1.08 V the model then read
   0.091 dB low, and 0.066 dB of that was the cubic's compression. The
   transistors' third harmonic there is not in phase with a memoryless
   cubic after the pole is referred out, and their own tone compresses
   only 0.017 dB. Both sides are now small-signal, with the model's noise
   off.

Model agreement at 1 MHz passed a broken model
   With every pole of the model doubled, model_agreement still read
   -0.025 to +0.077 dB, since the 12 dB pole moves the gain at 1 MHz by only
   about 0.1 dB. The model bench now also compares the gain at 5 MHz, where
   such a model reads 0.9 to 1.7 dB off, and the project's own row
   model_agreement_band_edge holds it.

Auxiliary amplifier fault moved the gain by 0.04 dB
   The first candidate for the planted circuit fault drew the main
   auxiliary amplifier's output mirror, XMD and XMO, at L = 0.8 um in place
   of 8 um, so that the amplifier lost most of its gain. On the extracted
   core of commit cb37d52 the 12 dB gain error moved from -0.013 to
   -0.028 dB at tt and from -0.051 to -0.092 dB at ss_cold, and the
   bandwidth at ss_cold fell from 5.56 to 5.20 MHz. No row caught it, since
   the loop gain that is left still holds the triode drains. The planted
   fault copies the 8 dB segment into the negative half's 12 dB segment
   instead, which moves the model's 12 dB gain and pole and fails
   gain_error by -0.62 to -0.69 dB at code 3.

Model records
-------------

``make records`` runs the records that are too long for CI on the
real-number model in Icarus. It runs the model bench at tt into
``build/records/model``, then ``python3 -m model.records`` on the parameters
that the bench wrote, and leaves a CSV file for each record and a results
table in ``build/records``. The script holds each figure against what the
model's parameters predict and exits with an error when one misses. The
figures below come from ``make records`` on commit d00591e, with the model
parameters from the model bench at tt. The script took 18 s and the whole
target 43 s on one thread. The records run at tt alone.

THD against output amplitude
   Each code takes a 1 MHz tone at eight output amplitudes, set through the
   code's gain and pole, with the model's noise off. THD comes from 8 whole
   cycles after READY and 1 us of settling. The model's only nonlinearity is
   its third-order term, so THD is the third harmonic, and every point lies
   within 0.002 dB of what A3 and the pole predict, against the 0.1 dB that
   the script allows. The third-order term compresses the output below the
   set amplitude, by up to 10% at code 0 and 1.2 Vpp, and
   ``thd_amplitude.csv`` holds the amplitude measured.

   .. list-table::
      :header-rows: 1

      * - Output set, Vpp
        - Code 0
        - Code 1
        - Code 2
        - Code 3
      * - 0.1
        - -72.70 dB
        - -80.82 dB
        - -89.04 dB
        - -97.50 dB
      * - 0.2
        - -60.64 dB
        - -68.77 dB
        - -76.99 dB
        - -85.46 dB
      * - 0.3
        - -53.56 dB
        - -61.72 dB
        - -69.94 dB
        - -78.41 dB
      * - 0.45
        - -46.45 dB
        - -54.65 dB
        - -62.89 dB
        - -71.37 dB
      * - 0.6
        - -41.36 dB
        - -49.61 dB
        - -57.88 dB
        - -66.36 dB
      * - 0.8
        - -36.18 dB
        - -44.55 dB
        - -52.85 dB
        - -61.35 dB
      * - 1.0
        - -32.07 dB
        - -40.58 dB
        - -48.94 dB
        - -57.46 dB
      * - 1.2
        - -28.61 dB
        - -37.30 dB
        - -45.73 dB
        - -54.28 dB

   The model bench fits A3 on the transistors at code 3 and 0.6 Vpp, and the
   model applies it to the input at every code. A lower code needs a larger
   input for the same output, so its THD is worse. Only code 3 has a
   transistor THD bench, so the columns of codes 0 to 2 are the model's
   extrapolation and have not been compared with the circuit.

Long spectrum at 12 dB
   A 1 MHz tone at 0.6 Vpp out at code 3 runs for 1049 whole cycles with the
   model's noise on and its seed at 1. The last 2^20 samples at the 1 ns step
   go through a Kaiser window of beta 20. The input noise is the output
   density from 2 to 4 MHz, with the harmonics' bins left out, divided by
   GAIN_3 and the pole at each bin. SNDR and SFDR take the whole band up to
   500 MHz, the Nyquist frequency of the step, unless a band is named.
   ``spectrum.csv`` holds the output density of each bin up to 5 MHz and of
   groups of 1024 bins above.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Record
        - From the parameters
      * - Output at 1 MHz
        - 0.5991 Vpp
        - 0.5991 Vpp
      * - THD over the 1049 cycles
        - -66.16 dB
        - -66.36 dB without noise
      * - Input noise, 2 to 4 MHz
        - 69.49 nV/rtHz
        - 72.25 nV/rtHz
      * - SNDR
        - 47.22 dB
        -
      * - SNDR to 5 MHz
        - 50.92 dB
        -
      * - SFDR, third harmonic
        - 65.31 dB
        -

   The noise reads 3.8% low, within the 7.5% that the script allows. On
   synthetic white noise of the same length the estimate spreads by 2.3%
   (one sigma), as the tests show. THD reads 0.2 dB higher and SFDR 1.05 dB
   lower than the third harmonic alone gives, because the noise in the
   harmonics' bins adds to them.

Gain changes between frames
   Five frames run at codes 3, 0, 1, 2 and 3, with the noise off and a
   1 MHz input of 0.0756 V peak differential, which gives 0.6 Vpp at 12 dB.
   Each frame raises PD, sets G1 and G0, lowers PD and waits for READY. Its
   gain comes from 8 whole cycles that start 1 us after READY, and it is
   held within 0.01 dB of GAIN_n times the pole's magnitude at 1 MHz,
   compressed by the third-order term.

   .. list-table::
      :header-rows: 1

      * - Frame
        - Code
        - Gain
        - From the parameters
      * - 1
        - 3
        - 11.9533 dB
        - 11.9533 dB
      * - 2
        - 0
        - -0.1242 dB
        - -0.1242 dB
      * - 3
        - 1
        - 3.9032 dB
        - 3.9032 dB
      * - 4
        - 2
        - 7.9277 dB
        - 7.9277 dB
      * - 5
        - 3
        - 11.9533 dB
        - 11.9533 dB

   Inside the fifth frame the pins first show code 0 for one clock period,
   which one rising CLK edge samples. That value never stands in two
   successive samples, so the model keeps code 3. The pins then move to
   code 1, 10 ns after a rising edge. A new code passes two synchroniser
   stages and the stage that holds the sample before it, and the switch
   gates load it on the fourth rising edge, 190 ns after the pins moved.
   The 12 dB gain holds over the 8 cycles up to that edge. The output then
   moves to the new amplitude through the pole of code 1, with its time
   constant of 10.6 ns, and the 8 cycles from 1.8 us after the switch read
   the same 4 dB gain as frame 3. ``code_change.csv`` holds the output from
   0.5 us before the pins move to 0.5 us after the switch.

   While PD is high the switch gates stay reset, which the model reads as
   code 3. After PD falls the new code reaches them within 140 ns, while
   the wake-up still holds reset, so every frame starts at its own code.
