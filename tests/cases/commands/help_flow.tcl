package require pisco
define_corner -help
