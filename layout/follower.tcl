package require baglet

baglet::npn follower -nx 1
baglet::ring follower -kind ptap
baglet::write follower
