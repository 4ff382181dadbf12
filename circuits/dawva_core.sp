* DAWVA analog core

* Each feedback loop crosses one pair of ports, the driving side X and the
* driven side X_LOOP. The top level and the benches tie each pair by giving
* both ports one net, and only the loop benches put a probe between them.
* The drawn core's wiring comes from its extracted layout, so this level
* adds no wire estimates.
.subckt dawva_core INP INN OUTP OUTN VOCM IREF ENB RST S0 S1 S2 VDD VSS
+ CGP CGP_LOOP CGN CGN_LOOP CGA CGA_LOOP CGB CGB_LOOP VDSREF VDSREF_LOOP VBT VBT_LOOP

* Drawn core
XAMP INP INN OUTP OUTN VOCM VBN M VBNC VBP VBPC IBA1 IBA2 IBA3 IBA4 IBC VDDA VSS
+ CGP CGP_LOOP CGN CGN_LOOP CGA CGA_LOOP CGB CGB_LOOP VDSREF VDSREF_LOOP VBT VBT_LOOP dawva_amp

* Bias, power-down and reset
XBIAS IREF VBN ENB RST OUTP OUTN VDD VDDA VBNC VBP VBPC IBA1 IBA2 IBA3 IBA4 IBC VSS dawva_bias

* Tapped load and gain switches
XLOAD OUTP OUTN M S0 S1 S2 VSS dawva_load

.ends dawva_core
