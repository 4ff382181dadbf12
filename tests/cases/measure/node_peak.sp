Node peak test case

* A step into an RC, and a node held at 1.5 V by a current source into 1 kohm
vs s 0 pwl(0 0 1n 1.2)
r1 s a 1k
c1 a 0 1p
i1 0 high 1.5m
r2 high 0 1k

.control
tran 10p 10n
print vecmax(all) > node_peak.txt
.endc
.end
