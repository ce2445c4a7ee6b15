package require baglet

baglet::respair rl -dev rppd -segments 8 -pattern ABBAABBA -w 4 -l 1.27
baglet::ring rl -kind ptap
baglet::write rl
