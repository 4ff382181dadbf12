* DAWVA drawn core

* The transconductor, its four auxiliary amplifiers, the replica loop and the
* common-mode feedback, drawn as one cell by layout/dawva_amp.py. Each loop
* crosses one port pair, X and X_LOOP, which the level above ties. The
* replica loop opens at its follower's output, before VDSREF reaches the four
* auxiliary amplifiers, so that both of its trunks start together. Bias and
* the load string stay outside, and so do any wire estimates, because the
* extracted cell carries its own wiring.

* Read the blocks that it holds
.include dawva_gm.sp
.include dawva_aux.sp
.include dawva_aux_replica.sp
.include dawva_replica.sp
.include dawva_cmfb.sp

.subckt dawva_amp INP INN OUTP OUTN VOCM IREF M VBNC VBP VBPC
+ IBA1 IBA2 IBA3 IBA4 IBC VDDA VSS
+ CGP CGP_LOOP CGN CGN_LOOP CGA CGA_LOOP CGB CGB_LOOP VDSREF VDSREF_LOOP VBT VBT_LOOP

* Transconductor
XGM INP INN OUTP OUTN CGP_LOOP CGN_LOOP DP DN VBL VBT_LOOP VBNC VBPC VDDA VSS dawva_gm

* Main auxiliary amplifiers
XAP VDSREF_LOOP DP CGP IBA1 VDDA VSS dawva_aux
XAN VDSREF_LOOP DN CGN IBA2 VDDA VSS dawva_aux

* Replica loop and its auxiliary amplifiers
XREP INP INN VDSREF VBL DA DB CGA_LOOP CGB_LOOP IREF VBNC VBP VBPC GA GB X VDDA VSS dawva_replica
XAA VDSREF_LOOP DA CGA IBA3 VDDA VSS dawva_aux_replica
XAB VDSREF_LOOP DB CGB IBA4 VDDA VSS dawva_aux_replica

* Common-mode feedback
XCM M VOCM VBT IBC VBNC CMFB_D1 CMFB_D2 VDDA VSS dawva_cmfb
.ends dawva_amp
