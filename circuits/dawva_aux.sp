* DAWVA main auxiliary amplifier

* OUT = A (VP - VM). The PMOS pair folds into NMOS common-gate devices and
* a PMOS mirror gives the single-ended output. IBIAS is pushed into a stack
* of two NMOS diodes. The lower diode biases the sinks and the tail leg, and
* the stack top biases the common-gate devices, so each sink keeps its drain
* above saturation. Without IBIAS every branch is off.
.subckt dawva_aux VP VM OUT IBIAS VDD VSS

* Reference stack, 10 uA
* W/L 2 at L 4 so the sinks add little offset and noise to the folded pair
XRB NR NR VSS VSS sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u
* Over six times wider than the common-gate devices per current, so their sources sit above the sinks' saturation voltage
XRC IBIAS IBIAS NR VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=4.8p ps=41.4u pd=21u

* Tail bias leg, 2.5 uA
* Wider than its 2.5 uA share of the reference, since narrow devices carry less
XTS TB NR VSS VSS sg13_lv_nmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XTD TB TB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Tail, 10 uA, 4 times the bias leg
XTL S TB VDD VDD sg13_lv_pmos w=9.5u l=2u ng=2 as=3.23p ad=2.28p ps=20.4u pd=10.5u

* Input pair, 5 uA each
* L 1, since at L 2 the pair's own gate charging added 15 degrees of lag at 50 MHz
XIP FP VP S VDD sg13_lv_pmos w=32u l=1u ng=4 as=9.28p ad=7.68p ps=50.3u pd=33.9u
XIM FM VM S VDD sg13_lv_pmos w=32u l=1u ng=4 as=9.28p ad=7.68p ps=50.3u pd=33.9u

* Folding sinks, 12.5 uA each, 5/4 of the reference
XSP FP NR VSS VSS sg13_lv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XSM FM NR VSS VSS sg13_lv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* Common-gate devices, 7.5 uA each
* More current than the pair, so the folding-node pole sits near 300 MHz
XCP D IBIAS FP VSS sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCM OUT IBIAS FM VSS sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Output mirror, diode on the VP side
* Wide, so the diode leaves the common-gate device on its side saturated at ss_cold
XMD D D VDD VDD sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMO OUT D VDD VDD sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.7u pd=12.7u

* Compensation, 40 fF at the output
* The gm stage's output pole puts a zero near 10 MHz into the loop, so the crossover needs this cap to stay near 50 MHz
XCC OUT VSS cap_cmim w=5.1u l=5.1u
.ends dawva_aux
