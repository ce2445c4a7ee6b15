package require baglet

baglet::hbtpair qin_abba -nx 2 -pattern ABBA -dummies 1
baglet::ring qin_abba -kind ptap
baglet::write qin_abba
