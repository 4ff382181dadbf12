* DAWVA replica loop

* Replica devices A and B sit at the input common mode less and plus
* I_REF * Rref / 2. The comparison mirror copies I_A into X, a PMOS copy of
* I_REF adds to it, device B draws I_B out of it, and X integrates the
* difference on Cint. The follower from X gives VDSREF, which the replica and
* main auxiliary amplifiers copy onto every triode drain. The loop settles
* where I_B - I_A = I_REF, so each replica device has gm = 1/Rref.
* Half a copy of I_A and three eighths of a copy of I_REF make VBL, the
* gate of the tracking loads.
* GA, GB and X are ports only so that benches reach them by one name in the
* schematic and in the extracted core.
.subckt dawva_replica INP INN VDSREF VBL DA DB CGA CGB VBN VBNC VBP VBPC GA GB X VDDA VSS

* Sense input common mode
* 40 kohm each, so an I_REF imbalance of 1% moves CMI by only 2 mV
XRSP INP CMS VSS rppd w=0.5u l=77.6u
XRSN INN CMS VSS rppd w=0.5u l=77.6u

* Open the sense in power-down
* The gate sits on VDDA, which the header switches off, so that the inputs
* no longer feed Rref and the drain of XITC on the dead rail. It carries only
* the imbalance of the I_REF copies into CMI.
XCS CMS VDDA CMI VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=2.4p ps=21.36u pd=11u

* Rref in two halves around the common mode, 20 kohm at tt
* Each half is 8 segments of 1.25 kohm, so it carries rppd heads in the
* same proportion as the load string and the ratio holds over corners
XRB1 GB RB1 VSS rppd w=1u l=4.595u
XRB2 RB1 RB2 VSS rppd w=1u l=4.595u
XRB3 RB2 RB3 VSS rppd w=1u l=4.595u
XRB4 RB3 RB4 VSS rppd w=1u l=4.595u
XRB5 RB4 RB5 VSS rppd w=1u l=4.595u
XRB6 RB5 RB6 VSS rppd w=1u l=4.595u
XRB7 RB6 RB7 VSS rppd w=1u l=4.595u
XRB8 RB7 CMI VSS rppd w=1u l=4.595u
XRA1 CMI RA1 VSS rppd w=1u l=4.595u
XRA2 RA1 RA2 VSS rppd w=1u l=4.595u
XRA3 RA2 RA3 VSS rppd w=1u l=4.595u
XRA4 RA3 RA4 VSS rppd w=1u l=4.595u
XRA5 RA4 RA5 VSS rppd w=1u l=4.595u
XRA6 RA5 RA6 VSS rppd w=1u l=4.595u
XRA7 RA6 RA7 VSS rppd w=1u l=4.595u
XRA8 RA7 GA VSS rppd w=1u l=4.595u

* Drive I_REF through Rref
* Bias units, PMOS 64/4 and NMOS 16/8
XIT NIT VBP VDDA VDDA sg13_lv_pmos w=64u l=4u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
* Cascode at the load cascodes' current density, so XIT sees the drain voltage of XIX and the bias diode
XITC GB VBPC NIT VDDA sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XIBC GA VBNC NRB VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIB NRB VBN VSS VSS sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* Replica device A, one unit
XTA DA GA VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u

* Replica device B, one unit
XTB DB GB VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u

* Replica cascodes, one sixteenth of the main ones
XKA VBC CGA DA VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKB X CGB DB VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Comparison mirror, low-voltage cascode
* 34/3.6 at about 0.25 V of overdrive, 122 um2 each for about 0.3% of copy error
XPA PA VBC VDDA VDDA sg13_lv_pmos w=34u l=3.6u ng=2 as=11.56p ad=6.46p ps=69.36u pd=34.76u
XQA VBC VBPC PA VDDA sg13_lv_pmos w=34u l=0.5u ng=2 as=11.56p ad=6.46p ps=69.36u pd=34.76u
XPX PX VBC VDDA VDDA sg13_lv_pmos w=34u l=3.6u ng=2 as=11.56p ad=6.46p ps=69.36u pd=34.76u
XQX X VBPC PX VDDA sg13_lv_pmos w=34u l=0.5u ng=2 as=11.56p ad=6.46p ps=69.36u pd=34.76u

* Add I_REF to X
* Same unit and cascode as XIT
XIX NIX VBP VDDA VDDA sg13_lv_pmos w=64u l=4u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XIXC X VBPC NIX VDDA sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Integrate on Cint
* 7.4 pF puts the replica loop's crossover near 1 MHz
XCI X VSS cap_cmim w=70u l=70u

* Level shift to VDSREF
XF VDDA X VDSREF VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* A resistor sinks the follower's current, since VDSREF is too low for a transistor sink
XRF VDSREF VSS VSS rppd w=1u l=62u

* Make the tracking bias
* Copies of I_A and I_REF into one NMOS diode, turned round into VBL.
* Both mirrors are low-voltage cascodes, since bare 4/1 devices moved I_track by 8% at tt.
XPT PT VBC VDDA VDDA sg13_lv_pmos w=17u l=3.6u as=5.78p ad=5.78p ps=34.68u pd=34.68u
XQT NT VBPC PT VDDA sg13_lv_pmos w=17u l=0.5u as=5.78p ad=5.78p ps=34.68u pd=34.68u
* Three eighths of I_REF, so with the half copy of I_A the loads get 16 I_A + 12 I_REF
* Three stacks of two 16 um fingers, since narrower fingers than XIX's put the copy 2% high
XIR1 NIR1 VBP VDDA VDDA sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XIR2 NIR VBP NIR1 VDDA sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XIR3 NIR3 VBP VDDA VDDA sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XIR4 NIR VBP NIR3 VDDA sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XIR5 NIR5 VBP VDDA VDDA sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XIR6 NIR VBP NIR5 VDDA sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XIRC NT VBPC NIR VDDA sg13_lv_pmos w=7.5u l=1u as=2.55p ad=2.55p ps=15.68u pd=15.68u
* Turn the sum round
* W/L 0.5 lifts NT to about 0.53 V, so the diode's cascode stays saturated
* under VBNC. With the bias block's 16/8 unit it sat in triode and the copy
* read 1 to 2% high.
XNTC NT VBNC NTS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNT NTS NT VSS VSS sg13_lv_nmos w=8u l=16u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XNLC VBL VBNC NLS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNL NLS NT VSS VSS sg13_lv_nmos w=8u l=16u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* One thirty-second of each tracking load and its cascode, so both see the same drain voltage
XDL PDL VBL VDDA VDDA sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XDLC VBL VBPC PDL VDDA sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends dawva_replica
