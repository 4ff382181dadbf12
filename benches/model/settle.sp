* DAWVA model bench: output settling after reset is released

* The core is enabled from the start with the code set, and RST falls at
* 0.2 us with a 1 ns edge. 20 mV DC lies across the inputs.
vip sp 0 0.66
vin sn 0 0.64
rsp sp inp 200
rsn sn inn 200

* Control pins through 50 ohm
venb enb_drive 0 0
vrst rst_drive 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
vs0 s0_drive 0 {(gain_code == 0) * vdd}
vs1 s1_drive 0 {(gain_code == 1) * vdd}
vs2 s2_drive 0 {(gain_code == 2) * vdd}
renb enb_drive enb 50
rrst rst_drive rst 50
rs0 s0_drive s0 50
rs1 s1_drive s1 50
rs2 s2_drive s2 50

.control
set num_threads=1
save outp outn
tran 1n 1.5u 0 1n
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata model_settle.txt vout
.endc
