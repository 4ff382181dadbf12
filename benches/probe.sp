probe bench
.include ../circuits/dawva_probe.sp
vd d 0 0.1
vg g 0 0.65
vb b 0 0
x1 d g 0 b dawva_probe
.control
op
let id = -i(vd)
print id
echo "id_ua = $&id"
.endc
.end
