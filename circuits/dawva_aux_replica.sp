* DAWVA replica auxiliary amplifier

* The main amplifier's circuit at about half its current, with a smaller
* pair that loads the two-unit replica drain less. OUT = A (VP - VM).
* Without IBIAS every branch is off.
.subckt dawva_aux_replica VP VM OUT IBIAS VDD VSS

* Reference stack, 10 uA
* W/L 2 at L 4 so the sinks add little offset and noise to the folded pair
XRB NR NR VSS VSS sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u
* Five times wider than the common-gate devices per current, so their sources sit above the sinks' saturation voltage
XRC IBIAS IBIAS NR VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=4.8p ps=41.4u pd=21u

* Tail bias leg, 1.25 uA
* Wider than its share of the reference, since narrow devices carry less
XTS TB NR VSS VSS sg13_lv_nmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XTD TB TB VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Tail, 5 uA, 4 times the bias leg
XTL S TB VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Input pair, 2.5 uA each
* Half the main pair, since the replica drain has only two units
XIP FP VP S VDD sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.84p ps=33.4u pd=17u
XIM FM VM S VDD sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.84p ps=33.4u pd=17u

* Folding sinks, 5 uA each, half the reference
XSP FP NR VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSM FM NR VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Common-gate devices, 2.5 uA each
* Same current density as the main amplifier's
XCP D IBIAS FP VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCM OUT IBIAS FM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Output mirror, diode on the VP side
* Wide, so the diode leaves the common-gate device on its side saturated at ss_cold
XMD D D VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO OUT D VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Compensation, 0.15 pF at the output
* It holds the replica loops near 20 MHz, where their phase is flattest
XCC OUT VSS cap_cmim w=10u l=10u
.ends dawva_aux_replica
