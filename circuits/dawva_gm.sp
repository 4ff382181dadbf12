* DAWVA triode transconductor

* INP drives the side that sinks OUTN, so OUTP - OUTN follows INP - INN.
* CGP, CGN are the cascode gates from the auxiliary amplifiers, DP, DN the
* sensed triode drains. VBL biases the tracking loads, VBT the CMFB trim
* sinks, VBNC their cascodes and VBPC the load cascodes.
.subckt dawva_gm INP INN OUTP OUTN CGP CGN DP DN VBL VBT VBNC VBPC VDDA VSS

* Triode input devices, 16 units per side, each side 16 replica devices
* Unit 4.8/3.6 holds VDS near 70 mV at ss_cold with 17 um2 for matching
XTP1 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP2 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP3 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP4 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP5 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP6 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP7 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP8 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP9 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP10 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP11 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP12 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP13 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP14 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP15 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP16 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN1 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN2 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN3 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN4 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN5 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN6 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN7 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN8 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN9 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN10 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN11 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN12 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN13 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN14 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN15 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN16 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u

* Regulated NMOS cascodes
* L 0.5 for a lower threshold, so the gate stays near 0.6 V at 240 to 390 uA
XCP OUTN CGP DP VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XCN OUTP CGN DN VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u

* Tracking loads, 32 times the replica's tracking diode
* The diode carries I_A/2 + 3 I_REF/8, so each load sources 16 I_A + 12 I_REF.
* With the 4 I_REF of the CMFB trim sinks the side gets 16 (I_A + I_REF/2),
* the main branch current, at every corner.
* L 1 for output resistance, 640 um so they stay near saturation on 0.17 V
XLP LP VBL VDDA VDDA sg13_lv_pmos w=640u l=1u ng=32 as=127.6p ad=121.6p ps=692.8u pd=652.2u
XLN LN VBL VDDA VDDA sg13_lv_pmos w=640u l=1u ng=32 as=127.6p ad=121.6p ps=692.8u pd=652.2u

* Load cascodes
* L 1 for output resistance, as wide as the loads
XKP OUTN VBPC LP VDDA sg13_lv_pmos w=640u l=1u ng=32 as=127.6p ad=121.6p ps=692.8u pd=652.2u
XKN OUTP VBPC LN VDDA sg13_lv_pmos w=640u l=1u ng=32 as=127.6p ad=121.6p ps=692.8u pd=652.2u

* Common-mode trim sinks at the load cascode sources, four times the CMFB diode
* The low-impedance node keeps their pole far above the common-mode crossover
XMP MP VBT VSS VSS sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMN MN VBT VSS VSS sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* Trim cascodes
* They hold the sinks near the CMFB diode's drain voltage, so the 4 to 1 ratio holds
XMCP LP VBNC MP VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMCN LN VBNC MN VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Common-mode compensation at the outputs
* 200 fF to VSS on each side lowers the CMFB crossover, which with the
* ADC's 0.1 pF alone left the extracted loop under 55 degrees in 3 of 60
* mismatch runs at ss_cold. The ADC's 2 pF across the outputs is ten times
* larger, so the bandwidth at 12 dB drops by about 4%.
XCOP OUTP VSS cap_cmim w=11.5u l=11.5u
XCON OUTN VSS cap_cmim w=11.5u l=11.5u
.ends dawva_gm
