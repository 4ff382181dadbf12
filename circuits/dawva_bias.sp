* DAWVA bias and power-down

* IREF enters through a switch and is mirrored by a low-voltage cascode NMOS
* pair (VBN, VBNC) and a PMOS diode (VBP). Every block takes its currents from
* these lines, and the aux amplifiers and CMFB get 10 uA each on their own
* pins. In power-down the switch opens IREF, and VBN and VBNC sit at VSS, so
* that no pin feeds the switched-off VDDA.
.subckt dawva_bias IREF VBN ENB RST OUTP OUTN VDD VDDA VBNC VBP VBPC IBA1 IBA2 IBA3 IBA4 IBC VSS

* Switch the analog supply
* One header breaks every VDDA branch in power-down
* L 0.3 since a minimum-length header leaked 0.3 uA at ff_hot, 400 um for about 10 mV at 1 mA
XH VDDA ENB VDD VDD sg13_lv_pmos w=400u l=0.3u ng=40 as=98p ad=96p ps=440u pd=419u

* Make EN on VDD
* The IREF switch needs a gate that stays low in power-down, and VDD is the
* only rail that does not switch
XENN EN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XENP EN ENB VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Switch IREF
* A transmission gate, L 0.5 to keep its leakage low with the pin up at the
* reference's supply. Its PMOS well sits on VDD, which the pin can exceed by
* 30 mV at most. 4 um each, for an estimated 1.4 kohm in series with the
* pin at 10 uA.
XSWN IREF EN VBN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSWP IREF ENB VBN VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Hold the mirror at VSS in power-down
* Nothing sinks current into VBN and VBNC while VDDA is off, so they would
* float and leave the NMOS copies half on
XIC VBN ENB VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XICC VBNC ENB VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Take IREF into the low-voltage cascode mirror
* NMOS unit 16/8 at W/L 2, cascode 4/0.5
* PMOS unit 64/4 at W/L 16 leaves XIT room below GB at ss_cold
* Both units are large, since every I_REF copy in the replica enters the gain one to one
XNC0 VBN VBNC NR0 VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN0 NR0 VBN VSS VSS sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* Bias the NMOS cascodes
* Long diode, one overdrive above VBN
XP1 VBNC VBP VDDA VDDA sg13_lv_pmos w=64u l=4u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XNCD VBNC VBNC VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Start the cascode line
* VBNC and VBP need each other, so the weak PMOS XSU lifts VBNC off zero
* while its gate SUG is low. XSS, a quarter of a bias unit on VBP, then
* sources 2.5 uA into SUG against the weak pull-down XSD1 XSD2, which lifts
* SUG to VDDA and turns XSU off once the PMOS line runs.
XSU VBNC SUG VDDA VDDA sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* One 16 um finger of the 64/4 unit, 2.5 uA
XSS SUG VBP VDDA VDDA sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* Two 0.3/20 in series sink 0.9 uA at ss_cold to 1.4 uA at ff_hot, below XSS
XSD1 SUG VDDA NSD VSS sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSD2 NSD VDDA VSS VSS sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Make the PMOS line
XNC2 VBP VBNC NR2 VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2 NR2 VBN VSS VSS sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XP0 NP0 VBP VDDA VDDA sg13_lv_pmos w=64u l=4u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
* Low-voltage cascode, so the diode sees the drain voltage of the replica's cascoded I_REF copies
XP0C VBP VBPC NP0 VDDA sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Bias the PMOS load cascodes
* Sized so the load's lower devices keep about 0.17 V and the cascodes 0.2 V at a 0.70 V peak
XNC3 VBPC VBNC NR3 VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN3 NR3 VBN VSS VSS sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XPC VBPC VBPC VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Source 10 uA to each amplifier
XPA1 IBA1 VBP VDDA VDDA sg13_lv_pmos w=64u l=4u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XPA2 IBA2 VBP VDDA VDDA sg13_lv_pmos w=64u l=4u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XPA3 IBA3 VBP VDDA VDDA sg13_lv_pmos w=64u l=4u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XPA4 IBA4 VBP VDDA VDDA sg13_lv_pmos w=64u l=4u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XPCM IBC VBP VDDA VDDA sg13_lv_pmos w=64u l=4u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u

* Reset the outputs
* A transmission gate shorts OUTP to OUTN while RST is asserted during
* wake-up. Near the 0.55 V common mode the NMOS has only VDD - 0.55 V of
* gate drive, and L 0.3 has the lowest threshold there, so 120 um gives
* about 110 ohm at ss_cold, 2% of the 12 dB load. While the loads start,
* the outputs rise to about 0.78 V at ss_cold, where the NMOS alone let
* 36 mV through, so the PMOS holds the short there.
XRS OUTP RST OUTN VSS sg13_lv_nmos w=120u l=0.3u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u
XRSP OUTP RSTB OUTN VDDA sg13_lv_pmos w=40u l=0.3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Invert RST for the PMOS
* On VDDA, so that it draws nothing in power-down
XRIN RSTB RST VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRIP RSTB RST VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dawva_bias
