package require baglet

baglet::cascode cascode -nx 1
baglet::ring cascode -kind ptap
baglet::write cascode
