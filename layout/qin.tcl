package require baglet

baglet::hbtpair qin -nx 2 -pattern ABBA -dummies 1
baglet::ring qin -kind ptap
baglet::write qin
