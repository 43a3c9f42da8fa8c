# bin/pisco chatty_flow.tcl: more output than a pipe holds, then a file
for {set line 1} {$line <= 5000} {incr line} {
    puts "line $line of the flow's output, which a reader that has gone never sees"
}

file mkdir build
set channel [open build/after_output.txt w]
puts $channel "written after the output"
close $channel
