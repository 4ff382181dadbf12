* DAWVA tapped load and gain switches

* Segments are rppd 1 um wide, R = 256.9 ohm/um * l + 70.1 ohm of heads at tt.
* Each tap sits at R_half less half the typical on-resistance of its switch
* (36.6 ohm), so the closed switch completes the half. Each R_half is then
* scaled by -1.8%, -1.3%, -0.7% and +0.45% for codes 0 to 3, which centres
* each code's gain error at 1 MHz between ss_cold and ff_hot.
.subckt dawva_load OUTP OUTN M S0 S1 S2 VSS

* Positive half, OUTP to M
* 1209.6 ohm for 0 dB
XRAP OUTP AP VSS rppd w=1u l=4.436u
* 727.6 ohm more for 4 dB
XRBP AP BP VSS rppd w=1u l=2.559u
* 1163.1 ohm more for 8 dB
XRCP BP CP VSS rppd w=1u l=4.255u
* 1898.4 ohm more for 12 dB, where no switch closes
XRDP CP M VSS rppd w=1u l=7.117u

* Negative half, mirror image
XRAN OUTN AN VSS rppd w=1u l=4.436u
XRBN AN BN VSS rppd w=1u l=2.559u
XRCN BN CN VSS rppd w=1u l=4.255u
XRDN CN M VSS rppd w=1u l=7.117u

* Gain switches at the 0.55 V common mode
* L 1 um for its lower threshold, 200 um for 68 ohm at ss_cold
XS0 AP S0 AN VSS sg13_lv_nmos w=200u l=1u ng=20 as=41p ad=38p ps=228u pd=208u
XS1 BP S1 BN VSS sg13_lv_nmos w=200u l=1u ng=20 as=41p ad=38p ps=228u pd=208u
XS2 CP S2 CN VSS sg13_lv_nmos w=200u l=1u ng=20 as=41p ad=38p ps=228u pd=208u
.ends dawva_load
