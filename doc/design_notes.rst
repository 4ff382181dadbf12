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
   load current equals the branch current by construction and the CMFB
   corrects only mismatch.
