package require baglet

baglet::new_cell bare
baglet::rect m1 0 0 10 0.6
baglet::pin vss m1 0 0 0.6 0.6
baglet::ring bare -kind ptap
load bare
select top cell
gds write [file join $out bare.gds]
