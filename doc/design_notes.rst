Design notes
============

These notes keep each design failure that a simulation showed while the
first whole circuit was built, with its cause and the fix that is now in the
circuit. Figures come from the project's benches at the corner named.

Bias
----

Low-voltage cascode mirror would not start
   The cascode bias of the low-voltage mirror took its current from the
   mirror it biased, so with both at zero the operating point stayed at zero
   current at every corner. A start-up PMOS in ``dawva_bias`` now injects
   current into the cascode bias until the mirror conducts, and then turns
   off.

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
   crossover between 43 and 56 MHz. The main loops now have 69 to 78
   degrees at tt.

Main amplifier's mirror starved its common-gate device at ss_cold
   The 2/0.5 um mirror diode needed almost 0.7 V at ss_cold, which left the
   common-gate device on its side with 0.1 V and put 1.7 mV of systematic
   offset on the main drains, against 0.6 mV on the replica drains. The
   12 dB gain read -0.46 dB at ss_cold. The mirror is now 6/0.5 um, the
   offsets differ by about 0.3 mV, and the gain reads -0.38 dB. The replica
   amplifier's mirror was widened the same way, and its compensation grew
   to 0.15 pF to hold loop B above 60 degrees at ff_hot.

Replica loop B printed 415 degrees
   The continuous phase of loop B started one turn away, so the bench
   printed 415 instead of 55 degrees. The loop benches now wrap the margin
   into -180 to 180 degrees before they print it.

Transconductor and load
-----------------------

Trim sinks copied the CMFB diode at the wrong ratio
   Channel-length modulation moved the 4 to 1 trim ratio to about 6 to 1,
   which pulled the outputs low. The trim sinks now have cascodes and the
   same finger width as the CMFB diode.

PMOS loads too soft at code 3
   Loads with about 100 kohm of output resistance shunted R_half and gave
   -0.35 dB at 12 dB. The loads and their cascodes are now 320 um at
   L = 0.5 um, which raises the output resistance above 250 kohm.

Load taps fitted to the wrong switch resistance
   The rppd heads and contacts add about 70 ohm to each segment, not the
   39 ohm that the first tap table assumed. The tap values were fitted
   again against the simulated gain at each code.

Output common mode 100 mV off after the 85/15 split
   Biasing the loads at a fixed 85% of the branch current left the CMFB
   with the whole spread of I_track against the branch current, and the
   output common mode moved by about 100 mV across corners. The loads now
   source 8 (I_A + I_REF) and the trim sinks take 4 I_REF at balance, so the
   load current follows the branch current by design and the CMFB corrects
   only what remains. What remains still moves the output common mode by up
   to 50 mV at ss_cold, and stands on the pending list.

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

Time step lost at CLK edges
   With the wider mirrors in the auxiliary amplifiers, the system, wake-up
   and startup benches stopped with "timestep too small" at CLK edges, on
   the CLK, IREF and input nodes. The benches drove CLK through 50 ohm into
   bare gates and fed IREF into a node with almost no capacitance, so each
   edge left ngspice with a stiff step it could not resolve. The bench parts
   now put 20 fF of pin and wire on CLK and 200 fF on the reference line, and
   the three benches run to the end at tt, ss_cold and ff_hot.
