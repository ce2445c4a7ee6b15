package require baglet

baglet::trimdac tos -bits 5 -dev sg13_hv_nmos -dummies 1
baglet::ring tos -kind ptap
baglet::write tos
