* qin: input pair, two npn13G2 of Nx 2 per side in ABBA, one dummy at each end
.subckt qin ca ba ea cb bb eb vss
XD1 vss vss vss vss npn13G2 Nx=2
XA1 ca ba ea vss npn13G2 Nx=2
XB1 cb bb eb vss npn13G2 Nx=2
XB2 cb bb eb vss npn13G2 Nx=2
XA2 ca ba ea vss npn13G2 Nx=2
XD2 vss vss vss vss npn13G2 Nx=2
.ends qin
