* Hand-written extracted cells in the form of a resistance extraction

* dawva_amp, extracted by Magic
.subckt dawva_amp INP INN OUTP OUTN VDDA VSS
* Main side P, the second unit written source first
X1 dp__a_1t0 INP__label1xt0 VSS__label2xt0 VSS__label2xt8 sg13_lv_nmos ad=1.632p pd=10.28u as=1.632p ps=10.28u w=4.8u l=3.6u pre_layout=0
X2 VSS__label2xt1 INP__label1xt1 dp__a_1t1 VSS__label2xt8 sg13_lv_nmos ad=1.632p pd=10.28u as=1.632p ps=10.28u
+ w=4.8u l=3.6u pre_layout=0
* Main side N, one drain on the net's own node
X3 dn__a_2t0 INN__label3xt0 VSS__label2xt2 VSS__label2xt8 sg13_lv_nmos ad=1.632p pd=10.28u as=1.632p ps=10.28u w=4.8u l=3.6u pre_layout=0
X4 dn INN__label3xt1 VSS__label2xt3 VSS__label2xt8 sg13_lv_nmos ad=1.632p pd=10.28u as=1.632p ps=10.28u w=4.8u l=3.6u pre_layout=0
* Replica devices, B's source on the VSS pin itself
X5 da__a_3t0 ga__a_5t0 VSS__label2xt4 VSS__label2xt8 sg13_lv_nmos ad=1.632p pd=10.28u as=1.632p ps=10.28u w=4.8u l=3.6u pre_layout=0
X6 db__a_4t0 gb VSS VSS__label2xt8 sg13_lv_nmos ad=1.632p pd=10.28u as=1.632p ps=10.28u w=4.8u l=3.6u pre_layout=0
* Dummies and cascodes
X7 VSS__label2xt5 VSS__label2xt6 VSS__label2xt7 VSS__label2xt8 sg13_lv_nmos ad=1.632p pd=10.28u as=0 ps=0 w=4.8u l=3.6u pre_layout=0
X8 OUTP__label4xt0 cgp dp__a_1t2 VSS__label2xt8 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X9 OUTN__label5xt0 cgn dn__a_2t2 VSS__label2xt8 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
* Auxiliary amplifier inputs, two fingers on each sensed drain
X10 xap_s dp__a_1t5 xap_fm VDDA__label6xt0 sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X11 xap_fm dp__a_1t6 xap_s VDDA__label6xt0 sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X12 xan_s dn__a_2t5 xan_fm VDDA__label6xt0 sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X13 xan_fm dn__a_2t5 xan_s VDDA__label6xt0 sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X14 xaa_s da xaa_fm VDDA__label6xt0 sg13_lv_pmos ad=5.7p pd=30.38u as=10.2p ps=60.68u w=30u l=1u pre_layout=0
X15 xab_s db xab_fm VDDA__label6xt0 sg13_lv_pmos ad=5.7p pd=30.38u as=10.2p ps=60.68u w=30u l=1u pre_layout=0
* Wiring
Rw0 dp dp__a_1t0 0.52
Rw1 dp dp__a_1t1 0.61
Rw2 dp dp__a_1t2 0.33
Rw3 dp dp__a_1t5 12.4
Rw4 dp__a_1t5 dp__a_1t6 3.1
Rw5 dn dn__a_2t0 0.48
Rw6 dn dn__a_2t2 0.35
Rw7 dn dn__a_2t5 11.9
Rw8 da da__a_3t0 0.7
Rw9 db db__a_4t0 0.7
Rw10 VSS VSS__label2xt0 2.1
Rw11 VSS VSS__label2xt1 2.3
Rw12 VSS VSS__label2xt2 1.9
Rw13 VSS VSS__label2xt3 2.0
Rw14 VSS VSS__label2xt4 8.2
Rw15 VSS VSS__label2xt8 0.2
Rw16 INP INP__label1xt0 40.1
Rw17 INP INP__label1xt1 40.3
Rw18 INN INN__label3xt0 40.2
Rw19 INN INN__label3xt1 40.0
Cw0 dp__a_1t0 VSS__label2xt8 1.2e-15
Cw1 dn__a_2t0 VSS__label2xt8 1.1e-15
.ends dawva_amp

* dawva_load
.subckt dawva_load OUTP OUTN INP VSS
XSW OUTP INP OUTN VSS sg13_lv_nmos w=4.8u l=3.6u
.ends dawva_load
