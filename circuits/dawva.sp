* DAWVA programmable-gain amplifier

* The control netlist is synthesised from rtl/dawva_ctrl.sv into
* build/ctrl/dawva_ctrl.sp, which a deck includes beside this file.
* Each loop port pair of the core is tied here by one net.
.subckt dawva INP INN OUTP OUTN G1 G0 PD CLK READY IREF VOCM VDD VSS
XCTRL CLK PD G1 G0 EN ENB RST READY S0 S1 S2 VDD VSS dawva_ctrl
XCORE INP INN OUTP OUTN VOCM IREF ENB RST S0 S1 S2 VDD VSS
+ CGP CGP CGN CGN CGA CGA CGB CGB VDSREF VDSREF VBT VBT dawva_core
.ends dawva
