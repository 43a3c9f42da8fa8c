package require pisco

define_corner typical -process tt -vdd 1.2 -temp 25
foreach corner {typical nosuch} {
    if {$corner ne "typical"} {
        puts "corner $corner"

        write_liberty -corner $corner -dir build/lib
    }
}
