package require baglet

baglet::mirror tail -dev sg13_hv_nmos -ratio 1:4 -dummies 1 -w 20 -l 1
baglet::ring tail -kind ptap
baglet::write tail
