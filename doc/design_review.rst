Plan review
===========

The plan was reviewed before design work began, by reviewers who saw only the
specification and the plan and worked cases by hand from the kit's figures. A
second reading of the plan added the last two cases. Each case below held for
the plan as written. The last column names the row or run in this project that
shows the fix, or says that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - A gain switch at the 0.55 V output common mode has too little gate
       drive at ss_cold, so code 0 stays open and reads about +3.7 dB.
     - Serious
     - Switches of L = 1 um and 200 um width, 68 ohm at ss_cold. Taps sit at
       R_half less half the typical on-resistance.
     - ``gain_error`` at codes 0 to 2 on ss_cold, and ``ac.ron_ohm``
   * - Reset flip-flops clocked at 20 MHz in power-down draw several uA at
       ff_hot.
     - Serious
     - The sequencer stops CLK through an sg13g2_and2_1 gate while PD is
       high. A latch-based clock-gate cell was tried first, but its latch
       toggles with CLK and drew 0.58 uA at ff_hot on its own.
     - ``powerdown_current``, with CLK running in the bench
   * - One-unit replica devices and a plain comparison mirror give a 12 dB
       gain spread near 0.8 dB at 3 sigma.
     - Serious
     - Replica devices of two units each at first. The first circuit still
       missed the row by far, and the revision below took the gate step to
       200 mV with one-unit replica devices, enlarged and cascoded the
       comparison mirror and the I_REF copies, and cut the aux amplifiers'
       offsets.
     - ``gain_error_mismatch``
   * - A CMFB that drives the whole load crosses over in the GHz range, and
       one weak enough to be stable cannot absorb the spread of the branch
       current over corners.
     - Serious
     - The tracking loads source 16 I_A + 12 I_REF and the CMFB's trim sinks
       take 4 I_REF at balance, so the loads follow the branch current by
       design and the CMFB corrects only what remains. The output
       common-mode node is the dominant pole of the CMFB loop and VBT the
       second.
     - ``pm_cmfb`` at every code and corner, ``startup`` from either rail
   * - PMOS loads sized at ss_cold enter triode at ff, 70 C and 1.08 V on a
       0.70 V output peak.
     - Serious
     - Loads and cascodes of 640 um at L = 1 um, biased for about 0.17 V
       and 0.2 V.
     - ``thd``, and the crossing run at ff, 70 C, 1.08 V
   * - Replica auxiliary amplifiers copied from the main ones would cross
       over near the replica drain pole.
     - Serious
     - A separate, slower replica amplifier. In the clean-clone CI run of
       commit e15270f its loops cross over at 7.2 to 7.4 MHz (loop B) and
       11.8 to 14.2 MHz (loop A).
     - ``pm_aux``, which prints all four auxiliary loops
   * - Gain codes synchronised bit by bit can show a wrong code for one cycle.
     - Minor
     - A new code is taken only after two agreeing samples of both bits.
     - The sequencer's Icarus bench, and the model's self-checking bench,
       which changes the code across a clock edge and watches the output
   * - A current source held off by its gate still leaks at ff_hot, and decap
       fill adds leakage.
     - Minor
     - One header switch breaks the analog supply in power-down. The flow
       places no decap cells.
     - ``powerdown_current``
   * - Short replica devices near pinch-off at ss_cold put the main gm
       above the replica's.
     - Minor
     - Units of L = 3.6 um.
     - ``gain_error`` on ss_cold
   * - The gain budget's arithmetic was off and left out the current lost
       into the triode device's own conductance.
     - Minor
     - The budget was redone with an auxiliary loop gain of 100 at 1 MHz.
     - ``gain_error``, and ``loop_aux`` prints the loop gain at 1 MHz
   * - The noise budget claimed 20 nV/rtHz where about 30 is expected.
     - Minor
     - The budget says about 30 nV/rtHz, and the stretch row is printed.
       The first circuit reads far more, because the main auxiliary
       amplifiers' noise dominates, and stands on the pending list.
     - ``noise_stretch``
   * - At 0 dB full scale the input device keeps little overdrive against its
       drain voltage at ss_cold.
     - Minor
     - Full scale is defined at the output, and 3.6 um units keep the margin.
     - No own row yet
   * - The bandwidth row would be judged on the schematic, because the plan
       had no configuration of kind analog and no extracted netlist of the
       drawn core in the ac bench.
     - Serious
     - dawva_amp is drawn and extracted. ``signoff/dawva_amp.toml`` holds
       the bandwidth at 12 dB on the extracted cell at every corner, and
       every row of ``signoff/dawva.toml`` simulates the extracted core.
     - ``bandwidth`` in both configurations
   * - The ADC load may be two 4 pF capacitors to a common-mode node, which
       raises the common-mode load per output about fourfold.
     - Serious
     - The CMFB is compensated by the output node itself, so more
       common-mode load lowers its crossover and adds margin. The loop and
       wake-up benches run both forms of the load and each prints its own
       figure.
     - ``pm_cmfb`` and ``wakeup``, both load forms

Review of the revision for accuracy under mismatch
--------------------------------------------------

The first whole circuit missed the gain row under mismatch by far, and the
plan's sections on accuracy under mismatch, budgets, verification and layout
were revised and reviewed again in the same way. The replica that was then
built differs from the revised plan's example in three points: replica
devices of one unit each instead of two, I_REF added to the integrating node
by a second cascoded PMOS copy instead of being sunk from the comparison
diode, and a tracking bias made from half a copy of I_A and three eighths of
a copy of I_REF. That arrangement had a review of its own, by one reviewer
who saw only the specification and the revised plan and worked the cases by
hand and with single-device simulations of the kit's models. Its three
findings are the last three rows.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - One-unit replica devices with replica aux amplifiers sized for
       0.3 mV put the replica drain pole at 11 to 56 MHz, so a 40 MHz aux
       crossover keeps only 16 to 54 degrees.
     - Serious
     - The replica aux amplifier's crossover is held near 10 MHz, below
       half the replica drain pole, by a compensation capacitor with a
       series resistor.
     - ``pm_aux`` (loops a and b) and ``pm_replica`` at every code and
       corner
   * - A design exactly at the budget (sigma 0.2 dB, systematic 0.25 dB)
       fails about one seed set in eleven, and the first circuit's
       systematic error at ss_cold and 12 dB was -0.38 dB with mismatch
       off.
     - Serious
     - The systematic error was split into its causes and removed (see
       the design notes), and the mismatch sigma was taken down to about
       0.10 dB with the breakdown run.
     - ``gain_error`` at every code and corner, ``gain_error_mismatch``,
       the ``gain_parts`` bench and ``make mismatch-breakdown``
   * - With Rref = 20 kohm, N = 16 and one-unit replicas, a tracking load of
       8 times the replica's mean current supplies only half the branch.
     - Serious
     - Each tracking load sources 16 I_A + 12 I_REF and the CMFB trim sinks
       take 4 I_REF, so each side gets 16 (I_A + I_REF/2).
     - The output common mode printed by the ac bench, and ``pm_cmfb``
   * - A larger VDS and a larger gate step spend the same triode margin.
     - Minor
     - VDS near 72 mV at ss_cold with a 200 mV gate step. Replica A keeps a
       VDS of about 0.29 of its saturation voltage at ss_cold.
     - ``ac.replica_a_vds_over_vdsat`` at every corner, ``gain_error`` at
       code 0 on ss_cold
   * - A budget of 150 CPU minutes is 29 minutes on 8 cores, and an extracted
       core lengthens every transient.
     - Minor
     - The budget is 25 minutes on 8 cores and 120 CPU minutes. Magic's
       netlist, with one device per finger, took the wakeup bench at tt from
       7.5 to 14.4 minutes, so ``make extract`` merges the parallel fingers
       and the merged netlist is the one simulated.
     - The wall and CPU time of the last whole run in the README
   * - The replica loop was estimated to cross over at 2.4 to 3.9 MHz, not
       near 1 MHz, which with a 5.5 MHz replica aux loop would leave
       52.6 degrees at ss with cap bcs.
     - Minor
     - The replica aux loops cross over well above the replica loop. In
       the clean-clone CI run of commit e15270f the loop_replica bench reads 1.0 to 1.4 MHz and
       79.8 to 88.4 degrees at the three corners and four codes. The studies
       configuration also runs it at ss with res and cap bcs.
     - ``pm_replica``, and ``loop_replica`` at the ``ss_cold_passive_bcs``
       corner of the studies configuration
   * - The mismatch budget closes only if whole amplifiers, not their input
       pairs alone, meet their offset figures.
     - Minor
     - The main aux amplifier was sized for at most 0.4 mV and the replica
       aux amplifier for at most 0.3 mV of input offset, with mirrors and
       sinks at low gm/I.
     - ``gain_error_mismatch`` and ``make mismatch-breakdown``
   * - The branch runs at 238 to 374 uA, not 170 to 350 uA, since the
       threshold at L = 3.6 um is lower than assumed, and a trim of
       8 I_REF a side costs 0.1 mW at tt.
     - Minor
     - The trim went back to 4 I_REF a side, with three eighths of I_REF in
       the tracking bias.
     - ``active_power`` at tt

Review of the landed netlists and waveforms
-------------------------------------------

Once the gain held under mismatch, the landed netlists and the waveforms of
the corner runs were read again for faults that no row caught. The cases
below were found that way, and each is now shown by a figure that a bench
prints.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - The thd bench drives a fixed tone, so its output is 0.571 Vpp at
       ss_cold and 0.589 Vpp at tt, not the 0.6 Vpp at which THD is set,
       and the gain spread moves it further under mismatch.
     - Serious
     - The bench sizes its tone from the gain at 1 MHz at each corner and
       sample, and prints the output swing.
     - ``thd.output_vpp`` in the project's rows ``thd_swing`` and
       ``thd_swing_mismatch``
   * - In power-down nothing sinks the reference current, so IREF floats to
       2.65 V at ff_hot and 4.33 V at tt, overstresses the gates on the node
       and breaks the operating point under mismatch.
     - Serious
     - dawva_bias clamps IREF to VSS while ENB is high, and the benches take
       IREF from a PMOS mirror with a real compliance.
     - ``powerdown.max_node_v`` at every corner, and ``make
       wakeup-mismatch``
   * - One 20/0.13 um NMOS leaves 35 of 77 mV of differential output at
       ss_cold while RST is high, so reset does not reset.
     - Serious
     - A transmission gate of 120/0.3 um and 40/0.3 um with its own
       inverter. Its NMOS gate sits at VDD in power-down and leaks
       0.16 uA at ff_hot (see the design notes).
     - ``wakeup.reset_vout_mv`` at every corner
   * - The start-up PMOS conducts at every corner, although the notes say
       that it turns off.
     - Minor
     - A sense device on VBP lifts its gate once the bias runs.
     - The startup bench from the supply ramp, and the design notes
   * - The startup bench's settle time is the 2.8 us reset, so it does not
       show the bias and the replica loop starting.
     - Minor
     - The bench prints the time from EN until the bias current and VDSREF
       are within 1% of final.
     - ``startup.bias_us`` and ``startup.vdsref_us``
   * - The output common mode sits 30 to 55 mV above VOCM, since the CMFB's
       low-frequency loop gain is 27 to 29 dB, and it spreads from 0.476 to
       0.754 V under mismatch, which takes THD down to -38.7 dB.
     - Serious
     - The CMFB pair is undegenerated, and the tracking bias's diode
       cascode and I_REF copy match their copies.
     - The project's rows ``output_common_mode``,
       ``output_common_mode_mismatch`` and ``thd_mismatch``
   * - No run shows the blocks at the crossings of the specification's
       ranges.
     - Minor
     - ``make crossings`` runs each block's shortest bench at seven
       crossings from the studies configuration.
     - The crossing table in the design notes
   * - The long transients take 147 CPU minutes of a whole run, above the
       budget of 120.
     - Minor
     - The startup bench runs its rail starts without the sequencer, the
       operating point falls back in 10 ns steps, and the wakeup run is
       shorter.
     - The wall and CPU time of the last whole run in the README

Review of the drawn core
------------------------

The first drawn and extracted core was read by one reviewer who saw the
layout script, the schematics, both extracted netlists and a picture of the
cell, and who ran the ac, thd, loop_aux and loop_cmfb benches on copies with
single elements added or removed. The IR drops below are the reviewer's hand
estimates from the drawn lengths and the kit's sheet resistance, since the
extraction has capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - Every net, the supplies among them, was one 0.3 um wire with single
       vias, fed at one label. About 1 mA crossed a 744 um VSS trunk, and
       the array sat an estimated 115 mV above the VSS pin at tt.
     - Serious
     - The supplies have their own 1.6 um tracks in every channel, Metal5
       straps 3 um wide every 40 um with via arrays onto each track, and
       TopMetal1 rails below the rows that carry the VSS and VDDA pins.
     - The layout picture, and the resistance extraction run in the design
       notes, which still misses the rows
   * - The loads and their tracking diode XDL took VDDA from points about
       23 mV apart. A resistor of 3 ohm in the loads' supply alone moved the
       output common mode by -25 mV.
     - Serious
     - The supply straps and wide tracks above. XDL first stayed in the
       replica's PMOS row, since beside the loads it moved the common mode
       further while the loads were drawn in units four times its size. It
       now sits in the load rows as one more 20 um unit (see the review of
       the wiring below).
     - The resistance-extraction study's output common mode
   * - Replica A and B sat in different rows, 18 um apart along the VSS
       trunk, and 1.8 mV between their sources moved the gain by -0.28 dB.
     - Serious
     - A and B sit side by side in one row at the centre of a 4 by 10
       array, which stays common centroid for the input units.
     - ``gain_error`` and ``gain_error_mismatch``
   * - The extraction has capacitance only, so no row sees an IR drop.
     - Serious
     - Sign-off still extracts capacitance only, as the specification
       asks. A study outside CI takes the same GDS with its resistance, and
       the core was redrawn until it held the gain, common-mode and THD
       rows there (see the review of the wiring below).
     - ``make resistance-extraction``
   * - The two ports of each loop were labelled up to 528 um apart and
       joined by an ideal tie, and 50 fF of tie wire on CGB took loop B from
       60.5 to 56.8 degrees at ff_hot.
     - Serious
     - At first in part, with labels 18 to 197 um apart, since side-by-side
       trunks lost the system bench's time step at tt. The trunks are now
       side by side with the replica loop opened at its follower's output
       (see the review of the wiring below).
     - ``pm_aux``, ``pm_aux_crossing``, ``pm_replica`` and ``pm_cmfb``
   * - All five MIM capacitors sat in one row on top, so the auxiliary
       outputs ran 300 to 700 um, CGP carried 70 fF of wire against 38 fF on
       CGN, and CGA coupled 11 fF to OUTN.
     - Serious
     - The four compensation capacitors and the replica amplifiers' zero
       resistors sit beside their amplifiers, between the supply straps.
       Cint stays on top, since it is wider than a gap between straps.
     - ``pm_aux``, and the net capacitances in the design notes
   * - The top and bottom dummy rows are 12 um from the array across ties
       and a channel, and the array fills little of its area.
     - Minor
     - Not changed. Each array row needs its ties and its channel in this
       wiring scheme.
     - ``gain_error_mismatch``
   * - Tracks are sorted by name, so the P and N nets get different
       neighbours, for example OUTP and OUTN couple 29.7 and 23.7 fF to
       VBPC.
     - Minor
     - Not changed. The asymmetry gives no row a figure near its limit.
     - ``gain_error``, ``thd``
   * - The ABBA rows have no end dummies, and the replica aux pair's ABBAABBAAB
       order is not common centroid. Some matched pairs (main aux
       cascodes and mirror, XIT and XIX, XD1 and XD2) are not interdigitated.
     - Minor
     - Not changed. The mismatch rows keep their margin.
     - ``gain_error_mismatch``, ``output_common_mode_mismatch``
   * - The finger merge gave a device whose drain and source are one net
       both sides' junction area twice.
     - Minor
     - Such a device's junctions are split between both sides, with a test.
     - ``tests/test_merge_fingers.py``
   * - The metal density is 0.1 to 15% on Metal1 to Metal5, against the
       kit's minimum of 35%.
     - Minor
     - Not drawn. Fill is left to the chip level, and the pending list
       holds it.
     - ``signoff/pending``
   * - About 10 degrees of the CMFB loop's margin at ss_cold and 12 dB went
       missing between the schematic and the extraction, and wire
       capacitance explained only part of it.
     - Minor
     - With every wire capacitor removed, the merged netlist reads 59
       degrees and Magic's own 67, against 70 on the schematic. Magic's
       one-finger devices count their gate edges as junction sidewall,
       while the merged devices get the kit's multi-finger treatment, as
       the schematic does (see the design notes). The mismatch run of the
       studies configuration then read 53.9 degrees in its worst sample,
       and 200 fF from each output to VSS now lowers the CMFB crossover.
     - ``pm_cmfb``, and the studies configuration's ``pm_cmfb_mismatch``

Review of the drawn core with its wiring resistance
---------------------------------------------------

A resistance extraction of the drawn core, which sign-off does not run,
showed that the core would not hold on silicon. The plan took three items
from it. The table gives each, with the fix in the drawn core and the run
that shows it. The study figures come from ``make resistance-extraction``,
which runs the ac, thd and wiring benches on the resistance extraction at
tt, ss_cold and ff_hot (see the README for the run).

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - With wiring resistance extracted the 12 dB gain read -0.78 dB at tt
       and -0.82 dB at ff_hot, the output common mode sat 33 mV (tt) and
       49 mV (ff_hot) low, and THD read -40.2 dB at ff_hot. The triode
       drains were sensed on the wires that carry the branch current.
     - Serious
     - Rref joined head to head, since its via stacks added 6.5%. TopMetal2
       bands over the supply straps, since the PMOS copies of I_REF read
       6.6% low. DP, DN, DA and DB sensed at one unit's drain bar by their
       own wires, and GA and GB at the end heads of Rref. The loads drawn as
       20 um units with the tracking diode in their row on their VDDA
       track. Four vias a level under every source on the branch nets and
       supplies, since the source leads alone left THD at -44.9 dB at
       ff_hot (design notes).
     - The study: gain, output common mode and THD at the three corners
   * - Source resistance degenerates the main sides, gm_eff = k VDS /
       (1 + k Vov Rs), while the replica devices see none unless drawn so.
     - Serious
     - Every triode unit, main or replica, has the same source lead, so a
       side's 16 units in parallel see one sixteenth of a replica device's.
       The wiring bench prints the side's differential source resistance
       and the replica's own lead: 0.95 ohm and 16.7 ohm at tt, a ratio of
       17.5.
     - The study's wiring bench
   * - Each loop's ports were labelled 18 to 197 um apart and tied ideally
       one level up. With 6 fF of tie wire replica aux loop B read 54.9
       degrees at ff, 0 C, 1.08 V, and 2 of 30 samples fell under 55 with
       no wire.
     - Serious
     - Each loop's two trunks on neighbouring slots, labelled 1.4 um apart.
       The replica loop opens at its follower's output, so VDSREF's two
       trunks start together. Loop B's zero resistor went from 26 to 46
       kohm, which holds every aux loop above 60 degrees at that crossing.
       The system bench at tt keeps its time step.
     - ``pm_aux_crossing``, the label distances in the GDS, and
       ``function_typical``

One independent reviewer then read the redrawn core's script, schematics and
GDS and ran short decks on its capacitance-only and resistance extractions
at tt, ss_cold and ff_hot, some with chosen wires set to 1 mohm. The
reviewer's gain figures are DC gains from a differential source in the ac
bench's fixture. The reviewer did not run THD, the full ac bench, mismatch,
loop_cmfb, power-down, noise or wake-up. Each finding was checked against
the runs named.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - The merged netlist that sign-off simulates gives a multi-finger
       device less gate capacitance than Magic's one device per finger (983
       against 1037 fF for the replica aux pair device), so on the GDS with
       Kelvin sense and the 26 kohm zero resistor loop B read 54.3 degrees at ff, 0 C, 1.08 V on the
       merged netlist and 51.7 on Magic's.
     - Serious
     - Loop B's zero resistor went to 46 kohm, which the reviewer's GDS did
       not yet hold. On the signed-off GDS the loop_aux bench on Magic's own
       netlist reads 65.2 degrees for loop B at that crossing and at least
       64.8 for every loop, at codes 0 and 2. The merge keeps ``ng``, the
       kit's multi-finger form, as the design notes explain.
     - ``pm_aux_crossing`` on the merged netlist, and that run on Magic's
   * - The two sides are sensed at units in different places of the array,
       which leaves -1.1 mV of differential output offset at 12 dB and tt
       on the resistance extraction, and 0.04 mV with the sense wires'
       nets at 1 mohm. No bench prints the offset.
     - Minor
     - Not changed. The offset is 0.2% of the 0.6 Vpp swing, and the
       gain of each side moves by under 0.05 dB with the sense point.
     - The reviewer's decks
   * - Each replica unit is sensed above its own Via1, contacts and drain
       strip, about 10.6 ohm, which raises the gain by about 0.036 dB.
     - Minor
     - Not changed. The study's gain error stays within 0.09 dB at every
       code and corner.
     - The study's ac bench
   * - The I_REF copies sit 0.9 mV below the VDDA pin and 0.78 mV above the
       VSS pin, where the bias block's diodes sit, and the gain holds by the
       cancellation of two errors of about 0.07 and 0.05 dB.
     - Minor
     - Not changed. Both drops depend on how the level above ties the
       supplies. The study holds the gain within 0.09 dB at every corner.
     - The study's ac bench
   * - The wiring bench's source resistance was the DC source rise over
       the group's own current, mostly from VSS wiring that the groups
       share, and did not measure degeneration.
     - Minor
     - The bench now also prints a side's differential source resistance
       from a second operating point with a 5 mV input step, and the
       replica's own lead from its two devices. Both match the reviewer's
       solution of the VSS network (2.17 and 36.2 ohm with one via a level
       under each source).
     - The study's wiring bench
   * - The ac bench's replica A monitor reads the amplifier's end of the
       sense wire with the source at ground, and Magic's wire resistors
       carry no process or temperature corner.
     - Minor
     - Stated in the study's description. The monitor's VDS over VDSsat
       reads about 1% high on the resistance extraction, and the wiring
       resistance is that of typical metal at every corner.
     - ``studies/dawva_resistance.toml``

The reviewer found sound the six label pairs (1.40 um apart in the GDS), the
sense wires (no DC current), Rref's joints (10.2 ohm each in the extraction,
about what the resistor model allows for), the loads' and tracking diode's
sources (within 0.12 mV), the replica loop at tt (84.2 degrees merged, 85.7
with wiring resistance), the supply drops inside the cell (1.83 mV on VDDA,
1.95 mV on VSS at tt), and the kit's KLayout DRC and antenna decks on the
GDS.

Review of the real-number model
-------------------------------

The real-number model, its bench, its decks and its planted faults were read
by one reviewer who had no part in them and saw the specification and the
plan's sections on control and verification. The reviewer worked in a
scratch copy, broke the model and the decks one at a time, and ran the model
bench, the logic benches, the records and both planted faults on commit
1b97189. Every finding below was checked against that commit, and the
fixes follow it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - A model whose poles were all twice too high, or whose third-order
       term had the wrong sign, passed model_agreement at every corner
       (-0.025 to +0.077 dB with the poles doubled, -0.004 to +0.022 dB
       with the sign turned) and the logic bench,
       because at 1 MHz the 12 dB pole moves the gain by only about 0.1 dB.
     - Serious
     - The model bench also compares the small-signal gain at 5 MHz, and
       the project's own row holds it at 12 dB within 0.5 dB. A planted
       fault doubles every pole of the model and reads 0.9 to 1.7 dB there.
       Tests run the model in Icarus and check its pole and the sign and
       size of its compression.
     - ``model_agreement_band_edge``, the fault
       ``model_pole_angular_twice``, and ``tests/test_model.py``
   * - The model was measured at 0.6 Vpp out, where its cubic term
       compresses it, against the transistors' small-signal AC gain. At
       fast corners the transistors' third harmonic is not in phase with a
       memoryless cubic, so the model compressed 0.05 to 0.07 dB where the
       transistors compressed 0.005 to 0.017 dB.
     - Minor
     - Both sides of every comparison are now small-signal, with the
       model's noise off. The design notes' account of the gap at the
       crossings is corrected.
     - ``model_agreement`` and the design notes' model section
   * - One pole fitted at 3 dB misses the transistors' peaking at the low
       codes. At 5 MHz the model lies 0.45 dB below the transistors at
       code 0 and 0.41 dB at code 1 at tt.
     - Minor
     - Not fitted. The model bench prints the 1 MHz and 5 MHz errors of
       every code, and the README and the datasheet state them. A pole
       pair would carry the peaking.
     - ``model.gain_error_5mhz_db_code0`` to ``code2``
   * - The model's noise is white at the density of 1 MHz, while the
       transistors' input density rises to 86 nV/rtHz at 5 MHz at tt, so
       the model's output noise is 11 to 12% low over 1 to 5 MHz.
     - Minor
     - Not changed, since the model carries the 1 MHz density by
       definition. The README and the datasheet state the shortfall.
     - ``noise/model_noise.txt`` of the model bench
   * - OUTP and OUTN were 0 V, not VOCM, until the model's first step at
       1 ns.
     - Minor
     - The outputs follow VOCM at once.
     - No bench samples the first step yet
   * - PD held high only by a declaration's initial value gives no reset
       event, so READY and EN stay unknown.
     - Minor
     - The README tells you to drive PD after time zero, as the
       self-checking bench does.
     - ``dawva_tb`` and the reset test

The reviewer found sound the model's own 1 MHz gain (11.954 dB predicted
from its parameters against 11.956 dB from Icarus at tt), its noise density
over a 2^20-step record, its wake-up delay against the transistor wakeup
bench at ss_cold (3.021 against 3.032 us), the decks' loads and sources, the
bench's failure on each of seven broken decks, and both earlier planted
faults.

Review of power-down and the records
------------------------------------

The plan's review then added four items about power-down, THD at every
code and the documents. The table gives each with its fix and the row or
run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - In power-down the macro drew 0.62 uA from VDD but 6.4 uA from the
       input common-mode source and at least 10 uA through IREF into its
       clamp to VSS, and the inputs held the switched-off VDDA at 0.27 V.
       The row counted VDD alone.
     - Serious
     - IREF enters through a transmission gate, and the common-mode sense
       opens by a switch whose gate is VDDA. The powerdown bench prints the
       average current of every external source as a magnitude, and their
       sum is the project's own row.
     - ``powerdown_pin_current``
   * - Pulling PMOS bias lines to VDD would forward-bias the drains of
       devices whose wells sit on the switched-off VDDA, and holding IREF
       at VDD passes about 1 uA for each 13 mV by which the reference's
       supply exceeds VDD.
     - Serious
     - No line is pulled above VSS in power-down. The IREF switch's PMOS
       sits in a well on VDD, its mirror side VBN and the cascode line
       VBNC are held at VSS, and the bench runs with the reference's supply
       at VDD and 30 mV either side.
     - ``powerdown_pin_current`` at the three supplies, and the bench's
       highest node
   * - THD at code 0 read -47.1 dB at ss_cold, 1.1 dB inside the limit,
       with no row.
     - Minor
     - The thd bench runs at every code as the project's own row, and the
       swing row follows it to every code.
     - ``thd_every_code`` and ``thd_swing``
   * - The documents carried figures that no longer held, among them the
       replica loop's margin, the replica aux crossover, the unit length and
       the main loops' margins at tt.
     - Minor
     - Each of those figures now names the run that made it.
     - This review, the design notes and the README
