* DAWVA main auxiliary amplifier

* OUT = A (VP - VM). The PMOS pair folds into NMOS common-gate devices and
* a PMOS mirror gives the single-ended output. The folding sinks have their
* own NMOS cascodes, since this kit's NMOS output resistance alone held the
* gain near 58 dB. IBIAS flows through a long diode and two rppd taps, which
* set the sink gate (NR), the sink cascode gate (NK) and the common-gate
* gate (IBIAS). Without IBIAS every branch is off.
*
* Its input noise reaches the macro input about 3.5 times larger, through
* the triode devices' (Vov - VDS)/VDS. The output mirror is slow, so at
* 1 MHz it cancels common-mode current at the folding nodes only in part.
* The tail's bias leg is filtered for that reason, and the pair takes the
* current that is left in the power budget.
.subckt dawva_aux VP VM OUT IBIAS VDD VSS

* Reference diode, 10 uA
* L 12 and low gm/I, so the sinks copied from it add little offset and noise
XRB NR NR VSS VSS sg13_lv_nmos w=19.5u l=12u ng=2 as=6.63p ad=4.68p ps=40.4u pd=20.5u

* Bias taps, about 0.15 V and 0.13 V at 10 uA
* The lower tap holds the sinks just above saturation at every corner, the
* upper one gives the sink cascodes their drain-source voltage
XR1 NK NR VSS rppd w=0.5u l=29u
XR2 IBIAS NK VSS rppd w=0.5u l=25u

* Tail bias leg, 2.2 uA
XTS TB NR VSS VSS sg13_lv_nmos w=4.8u l=12u as=1.63p ad=1.63p ps=10.3u pd=10.3u
* L 4 for low gm/I, since tail noise reaches the output above the mirror pole
XTD TB TB VDD VDD sg13_lv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Filter the tail gate
* The tail copies the leg's noise current 17 times over, and unfiltered the
* leg made a sixth of the macro's noise power. 7.3 pF against the diode puts
* a pole near 0.35 MHz. The cap sits to VSS, so at power-up TB starts low and
* the diode charges it fast.
XFT VSS TB VSS VSS sg13_lv_nmos w=25u l=25u ng=2 as=8.5p ad=6p ps=51.4u pd=26u

* Tail, 37 uA, 17.3 times the bias leg's width
XTL S TB VDD VDD sg13_lv_pmos w=52u l=4u ng=4 as=15.1p ad=12.5p ps=80.3u pd=53.9u

* Input pair, 18.6 uA each
* 160 um2 a device for 0.25 mV of pair offset, L 1 for gm/I near 22. The
* pair carries half the macro's noise, so it takes most of the current.
XIP FP VP S VDD sg13_lv_pmos w=160u l=1u ng=16 as=40.4p ad=38.4p ps=188u pd=168u
XIM FM VM S VDD sg13_lv_pmos w=160u l=1u ng=16 as=40.4p ad=38.4p ps=188u pd=168u

* Folding sinks, 24 uA each, 2.4 times the reference
* Same L as the diode, 540 um2 and gm/I near 10 for offset and noise. The
* width leaves the common-gate devices 4.2 uA at ff_hot, where the tail
* grows faster than the sinks.
XSP KP NR VSS VSS sg13_lv_nmos w=45u l=12u ng=4 as=13.1p ad=10.8p ps=69.8u pd=46.9u
XSM KM NR VSS VSS sg13_lv_nmos w=45u l=12u ng=4 as=13.1p ad=10.8p ps=69.8u pd=46.9u

* Sink cascodes
* Wide and short, since only about 0.1 V is left to them below the folding
* nodes. That puts them at the edge of saturation, where they still lift the
* sinks' output resistance several times.
XKP FP NK KP VSS sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=5.76p ps=49.4u pd=25u
XKM FM NK KM VSS sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=5.76p ps=49.4u pd=25u

* Common-gate devices, 5.5 uA each
* Small, since the folding nodes already carry the wide pair's drains
XCP D IBIAS FP VSS sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XCM OUT IBIAS FM VSS sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.7u pd=12.7u

* Output mirror, diode on the VP side
* L 8 for the output resistance, wide so the diode leaves the common-gate
* device on its side saturated at ss_cold. The mirror pole sits far below
* the loop crossover, because at L 6 it came close enough to leave code 0
* at 55 degrees at ff_hot.
XMD D D VDD VDD sg13_lv_pmos w=32u l=8u ng=4 as=9.28p ad=7.68p ps=50.3u pd=33.9u
XMO OUT D VDD VDD sg13_lv_pmos w=32u l=8u ng=4 as=9.28p ad=7.68p ps=50.3u pd=33.9u

* Compensation at the output
* 15 by 15 um holds the loop crossover at 18 to 23 MHz with the larger pair
* and keeps 64 degrees at code 0 and ff_hot
XCC OUT VSS cap_cmim w=15u l=15u
.ends dawva_aux
