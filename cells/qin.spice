* qin: input pair, four npn13G2 of Nx 2 per side in ABBAABBA, one dummy at each end
.subckt qin ca ba ea cb bb eb vss
XD1 vss vss vss vss npn13G2 Nx=2
XA1 ca ba ea vss npn13G2 Nx=2
XB1 cb bb eb vss npn13G2 Nx=2
XB2 cb bb eb vss npn13G2 Nx=2
XA2 ca ba ea vss npn13G2 Nx=2
XA3 ca ba ea vss npn13G2 Nx=2
XB3 cb bb eb vss npn13G2 Nx=2
XB4 cb bb eb vss npn13G2 Nx=2
XA4 ca ba ea vss npn13G2 Nx=2
XD2 vss vss vss vss npn13G2 Nx=2
.ends qin
