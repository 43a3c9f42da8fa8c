package require pisco
define_grid -vdd {0.9 1.8 0.05} -temp {-55 150 5}
define_corner typical -process tt -vdd 1.2 -temp 25
foreach corner {typical nosuch} {
    if {$corner ne "typical"} {
        puts "corner $corner"

        write_liberty -corner $corner -dir build/lib
    }
}
