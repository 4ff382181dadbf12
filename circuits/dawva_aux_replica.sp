* DAWVA replica auxiliary amplifier

* OUT = A (VP - VM). IBIAS is the pair's tail, and a third PMOS beside the
* pair takes one sixth of it to bias the folding sinks. The common-gate
* devices have their gates on the tail, so each pair device keeps one
* common-gate VGS across it. Without IBIAS every branch is off.
.subckt dawva_aux_replica VP VM OUT IBIAS VDD VSS

* Input pair, 4.2 uA each
* 300 um2 a device for 0.17 mV of offset. L 1, since longer pairs of the same area lost phase above 20 MHz and left XIR less headroom
XIP FP VP IBIAS VDD sg13_lv_pmos w=300u l=1u ng=10 as=66p ad=57p ps=364.4u pd=303.8u
XIM FM VM IBIAS VDD sg13_lv_pmos w=300u l=1u ng=10 as=66p ad=57p ps=364.4u pd=303.8u

* Sink reference, 1.7 uA
* Four fingers of the pair's unit on the VP side, so it draws a fixed share of the tail
XIR NR VP IBIAS VDD sg13_lv_pmos w=120u l=1u ng=4 as=31.8p ad=22.8p ps=182.1u pd=121.5u
* Two fingers of the sinks, so NR's time constant is about 0.25 us
XRB NR NR VSS VSS sg13_lv_nmos w=5u l=20u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* Folding sinks, 6.7 uA each
* Four times XRB at W/L 1, so their gm/I stays low
* 400 um2 each, since 1600 um2 sinks on a smaller XRB left the start-up output 3% low 5 us after PD fell
XSP FP NR VSS VSS sg13_lv_nmos w=20u l=20u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
XSM FM NR VSS VSS sg13_lv_nmos w=20u l=20u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u

* Common-gate devices, 2.5 uA each
* Wide for a fast folding node, L 2 for output resistance
XCP D IBIAS FP VSS sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XCM OUT IBIAS FM VSS sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* Output mirror, diode on the VP side
* Large on purpose: its pole near 0.9 MHz drops the mirrored half well below
* the loop crossover, which then runs on the direct half alone, and its
* offset becomes negligible. W/L 4 keeps D high enough for XCP at 1.08 V.
XMD D D VDD VDD sg13_lv_pmos w=48u l=12u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
XMO OUT D VDD VDD sg13_lv_pmos w=48u l=12u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* Compensation, 0.38 pF with 46 kohm in series
* The cap holds the replica loops near 10 MHz, below half the drain pole. The
* resistor's zero near 9 MHz returns the phase of the folding node and the
* drain pole, since loop b also carries the replica loop's own path.
XRZ OUT CZ VSS rppd w=0.5u l=90u
XCC CZ VSS cap_cmim w=16u l=16u
.ends dawva_aux_replica
