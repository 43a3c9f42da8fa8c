package require pisco
define_grid -vdd {0.9 1.8 0.05} -temp {-55 150 5}
define_corner typical -process tt -vdd 1.2 -temp 25

write_liberty -corner nosuch -dir build/lib
