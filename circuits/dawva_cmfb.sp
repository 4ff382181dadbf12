* DAWVA common-mode feedback

* A degenerated NMOS pair compares the load's centre tap M with VOCM. The
* M side's current is turned round by two mirrors into VBT, the gate of the
* trim sinks at the load cascode sources, so a high M sinks more load current.
* At balance VBT carries 10 uA and each trim sink 40 uA, the 4 I_REF that the
* tracking loads carry above the main branch.
.subckt dawva_cmfb M VOCM VBT IBIAS VBNC VDDA VSS

* Take the bias current
XNB IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Tail sinks, 10 uA each
XT1 S1 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XT2 S2 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Input pair
* Wide for weak inversion, so the sources stay near 0.2 V at a 0.55 V input
XD1 D1 M S1 VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XD2 D2 VOCM S2 VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* Degeneration
* 20 kohm sets the crossover between 7 and 11 MHz with the differential ADC load
XRD S1 S2 VSS rppd w=0.5u l=38.65u

* Diode loads
XP1 D1 D1 VDDA VDDA sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XP2 D2 D2 VDDA VDDA sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* Turn the M side into VBT
XP3 VBT D1 VDDA VDDA sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
* Cascode the diode as the trim sinks are, since at L 0.5 a bare diode set the trim ratio about 12% low
XN3C VBT VBNC NB VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Short L keeps the VBT pole above 150 MHz
XN3 NB VBT VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dawva_cmfb
