package require baglet

baglet::mos nmos10 -dev sg13_hv_nmos -w 10 -l 1
baglet::ring nmos10 -kind ptap
baglet::write nmos10
