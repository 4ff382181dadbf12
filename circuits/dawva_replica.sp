* DAWVA replica loop

* Replica devices A and B sit at the input common mode less and plus
* I_REF * Rref / 2. The comparison mirror feeds I_A + I_REF into X, device B
* draws I_B out of it, and X integrates the difference on Cint. The follower
* from X gives VDSREF, which the replica and main auxiliary amplifiers copy
* onto every triode drain. The loop settles where I_B - I_A = I_REF, so each
* replica device has gm = 1/Rref.
.subckt dawva_replica INP INN VDSREF VBL DA DB CGA CGB VBN VBNC VBP VBPC VDDA VSS

* Sense input common mode
* 40 kohm each, so an I_REF imbalance of 1% moves CMI by only 2 mV
XRSP INP CMI VSS rppd w=0.5u l=77.6u
XRSN INN CMI VSS rppd w=0.5u l=77.6u

* Rref in two halves around the common mode
* 5 kohm each at tt, from the same rppd as the load string
XRRB GB CMI VSS rppd w=1u l=19.19u
XRRA CMI GA VSS rppd w=1u l=19.19u

* Drive I_REF through Rref
* Unit PMOS copy from the bias block into the top, cascoded NMOS unit out of the bottom
XIT GB VBP VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XIBC GA VBNC NRB VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIB NRB VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Replica device A, 2 units
XTA1 DA GA VSS VSS sg13_lv_nmos w=4.8u l=3.2u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTA2 DA GA VSS VSS sg13_lv_nmos w=4.8u l=3.2u as=1.63p ad=1.63p ps=10.3u pd=10.3u

* Replica device B, 2 units
XTB1 DB GB VSS VSS sg13_lv_nmos w=4.8u l=3.2u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTB2 DB GB VSS VSS sg13_lv_nmos w=4.8u l=3.2u as=1.63p ad=1.63p ps=10.3u pd=10.3u

* Replica cascodes, one eighth of the main ones
XKA VBL CGA DA VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKB X CGB DB VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Add I_REF to the diode side
XIDC VBL VBNC NRD VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XID NRD VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Comparison mirror, low-voltage cascode
* Same L and cascode bias as the tracking loads, which copy VBL 8 times
XPA PA VBL VDDA VDDA sg13_lv_pmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u
XQA VBL VBPC PA VDDA sg13_lv_pmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u
XPX PX VBL VDDA VDDA sg13_lv_pmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u
XQX X VBPC PX VDDA sg13_lv_pmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u

* Integrate on Cint
* 7.4 pF puts the replica loop's crossover between 1 and 1.4 MHz
XCI X VSS cap_cmim w=70u l=70u

* Level shift to VDSREF
XF VDDA X VDSREF VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* A resistor sinks the follower's 4 to 8 uA, since VDSREF is too low for a transistor sink
XRF VDSREF VSS VSS rppd w=1u l=62u
.ends dawva_replica
