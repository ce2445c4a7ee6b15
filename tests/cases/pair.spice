* three active npn13g2 and one dummy, as Magic writes them
.subckt pair ca ba cb bb vss
X0 ca ba a_1# vss npn13g2 le=70n we=0.9u
**devattr s=2520,388
X1 cb bb a_2# vss npn13g2 le=70n we=0.9u
X2 vss vss a_3# vss npn13g2 le=70n we=0.9u
X3 ca ba a_4# vss npn13g2 le=70n we=0.9u
.ends
