package require pisco

define_corner typical -process tt -vdd 1.2 -temp 25

write_liberty -corner nosuch -dir build/lib
