* DAWVA common-mode feedback

* An NMOS pair on one tail compares the load's centre tap M with VOCM. The
* M side's current is turned round by two mirrors into VBT, the gate of the
* trim sinks at the load cascode sources, so a high M sinks more load current.
* At balance VBT carries 10 uA and each trim sink 40 uA, the 4 I_REF that the
* tracking loads carry above the main branch. The pair has no degeneration,
* so each trim sink moves by 0.35 to 0.37 mS times the error at M, against
* 0.13 mS with the 20 kohm degeneration that the pair first had.
* D1 and D2 are ports only so that benches reach them by one name in the
* schematic and in the extracted core.
.subckt dawva_cmfb M VOCM VBT IBIAS VBNC D1 D2 VDDA VSS

* Take the bias current
XNB IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Tail, two sinks of 10 uA on one node
XT1 S IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XT2 S IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Input pair
* Wide for weak inversion, where gm/I is highest
XD1 D1 M S VSS sg13_lv_nmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
XD2 D2 VOCM S VSS sg13_lv_nmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* Diode loads
* L 0.5 keeps the D1 pole far above the crossover near 40 MHz. At 8/1 um the
* loop kept only 61 degrees at ss_cold and 12 dB.
XP1 D1 D1 VDDA VDDA sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2 D2 D2 VDDA VDDA sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Turn the M side into VBT
XP3 VBT D1 VDDA VDDA sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Cascode the diode as the trim sinks are, since at L 0.5 a bare diode set the trim ratio about 12% low
XN3C VBT VBNC NB VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* L 1 and two 2 um fingers, since a 2/0.5 um diode put 4 mV of sigma on the
* output common mode through the trim ratio. W/L stays 4, so VBT and the
* mirror's drain voltage stay where they were.
XN3 NB VBT VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends dawva_cmfb
