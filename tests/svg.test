source [file join [file dirname [file normalize [info script]]] common.tcl]
package require tdom

# Leakage of three curves from -55 to 150 C in 5 C steps, about 0.2 pW to 740 pW, hollow
# outside the -40 to 125 C grid
proc sample_curves {} {
    set curves {}
    foreach name {{worst A&B&C&D} {least !A&!B} {state mean}} factor {5.0 1.2 1.9} slope {30.0 31.0 29.0} {
        set points {}
        for {set temp -55} {$temp <= 150} {incr temp 5} {
            lappend points [list $temp [expr {$factor * exp($temp / $slope)}] [expr {$temp < -40 || $temp > 125}]]
        }
        lappend curves [dict create name $name points $points]
    }
    return $curves
}

proc sample_spec {args} {
    set spec [dict create title "sg13g2_nor4_2, mos_tt, 1.20 V" x_label "temperature (C)" \
        y_label "leakage power (pW)" x_range {-55 150} x_ticks {-50 -25 0 25 50 75 100 125 150} \
        bands {{-55 -40} {125 150}} band_label extrapolated \
        note "Hollow points lie outside the characterised grid of -40 to 125 C." curves [sample_curves]]
    return [dict merge $spec $args]
}

# A spec of one solid curve for each list of values, placed at -40, -30, -20 C and on
proc points_spec {args} {
    set curves {}
    foreach values $args {
        set x -50
        set points [lmap value $values { list [incr x 10] $value 0 }]
        lappend curves [dict create name "curve [expr {[llength $curves] + 1}]" points $points]
    }
    return [sample_spec curves $curves]
}

proc y_ticks {spec} {
    return [dict get [::pisco::svg::read_plot [::pisco::svg::plot $spec]] y_ticks]
}

# Points and line vertices off their input by more than 0.05 C or 0.05%, or with another flag
proc misfits {spec plot} {
    set wrong {}
    foreach curve [dict get $spec curves] read [dict get $plot curves] {
        set name [dict get $curve name]
        if {[dict get $read name] ne $name} { lappend wrong "name [dict get $read name], not $name" }
        foreach point [dict get $curve points] drawn [dict get $read points] vertex [dict get $read line] {
            lassign $point x y hollow
            foreach {kind got} [list point $drawn line $vertex] {
                lassign $got got_x got_y
                if {abs($got_x - $x) > 0.05 || abs($got_y - $y) > 5e-4 * $y} {
                    lappend wrong "$name $kind at $x C: read $got_x C $got_y pW, input $y pW"
                }
            }
            if {[lindex $drawn 2] ne $hollow} { lappend wrong "$name point at $x C: hollow [lindex $drawn 2], input $hollow" }
        }
    }
    return $wrong
}

# ROUND TRIP

test svg-round-trip {three curves over -55 to 150 C read back within 0.05 C and 0.05%, flags and bands unchanged} -body {
    set spec [sample_spec]
    set plot [::pisco::svg::read_plot [::pisco::svg::plot $spec]]
    set bands [lmap band [dict get $plot bands] { lmap x $band { format %.1f $x } }]
    list [misfits $spec $plot] [llength [dict get $plot curves]] $bands [dict get $plot x_ticks]
} -result {{} 3 {{-55.0 -40.0} {125.0 150.0}} {-50 -25 0 25 50 75 100 125 150}}

test svg-round-trip-counts {every curve comes back with 42 points and 42 line vertices} -body {
    set plot [::pisco::svg::read_plot [::pisco::svg::plot [sample_spec]]]
    lmap curve [dict get $plot curves] { list [llength [dict get $curve points]] [llength [dict get $curve line]] }
} -result {{42 42} {42 42} {42 42}}

test svg-no-bands {an empty band list draws no band and reads back none} -body {
    set plot [::pisco::svg::read_plot [::pisco::svg::plot [sample_spec bands {} note ""]]]
    dict get $plot bands
} -result {}

# Y AXIS DECADES

test svg-decades-span {least 3.2 and greatest 4700 give ticks from 1 to 10000} -body {
    y_ticks [points_spec {3.2 4700}]
} -result {1 10 100 1000 10000}

test svg-decades-inside-one {20 to 30 lie inside one decade and give 10 and 100} -body {
    y_ticks [points_spec {20 30}]
} -result {10 100}

test svg-decades-all-equal {every value exactly 10 still gives at least two ticks, one of them 10} -body {
    set ticks [y_ticks [points_spec {10 10 10}]]
    list [expr {[llength $ticks] >= 2}] [expr {10 in $ticks}]
} -result {1 1}

test svg-decades-exact-ends {0.001 and 1000 are decades themselves and set the ends} -body {
    y_ticks [points_spec {0.001 1000}]
} -result {0.001 0.01 0.1 1 10 100 1000}

test svg-decades-just-past {0.00099 and 1000.1 widen the axis by a decade at each end} -body {
    y_ticks [points_spec {0.00099 1000.1}]
} -result {0.0001 0.001 0.01 0.1 1 10 100 1000 10000}

test svg-decades-hair-past {a hair above 1000 and a hair below 0.001 reach the next decade at each end} -body {
    y_ticks [points_spec {0.0009999999999999998 1000.0000000000001}]
} -result {0.0001 0.001 0.01 0.1 1 10 100 1000 10000}

test svg-decades-large {values up to 2e6 pW label the top decade 1e+07 as %g writes it} -body {
    y_ticks [points_spec {50 2e6}]
} -result {10 100 1000 10000 100000 1e+06 1e+07}

test svg-decades-curve-order {the least and greatest on different curves give the same axis in either order} -body {
    set first [::pisco::svg::plot [points_spec {3.2 50} {4700 20}]]
    set second [::pisco::svg::plot [points_spec {4700 20} {3.2 50}]]
    set pattern {<text class="ytick"[^>]*>[^<]*</text>}
    list [dict get [::pisco::svg::read_plot $first] y_ticks] \
        [expr {[regexp -all -inline $pattern $first] eq [regexp -all -inline $pattern $second]}]
} -result {{1 10 100 1000 10000} 1}

test svg-decades-point-order {the least and greatest in either order along one curve give the same axis} -body {
    list [y_ticks [points_spec {3.2 20 4700}]] [y_ticks [points_spec {4700 20 3.2}]]
} -result {{1 10 100 1000 10000} {1 10 100 1000 10000}}

# ESCAPING AND CONTENT

test svg-escape {a title and curve name with &, <, > and ! come back unchanged and the SVG parses as XML} -body {
    set title {sg13g2_nor4_2 <tt> & "1.20 V" !}
    set name {worst A&B<C!>D}
    set svg [::pisco::svg::plot [sample_spec title $title curves [list [dict create name $name points {{0 5 0} {25 9 1}}]]]]
    set document [dom parse $svg]
    set root [[$document documentElement] nodeName]
    $document delete
    set plot [::pisco::svg::read_plot $svg]
    list $root [expr {[dict get $plot title] eq $title}] [expr {[dict get [lindex [dict get $plot curves] 0] name] eq $name}]
} -result {svg 1 1}

test svg-no-external {the SVG holds no script, url(, href, @import or @font-face and uses a generic font} -body {
    set svg [::pisco::svg::plot [sample_spec]]
    set found [lmap word {<script url( href @import @font-face} {
        if {[string first $word [string tolower $svg]] < 0} continue
        set word
    }]
    list $found [regexp {<svg [^>]*width="720" height="480" viewBox="0 0 720 480"[^>]*font-family="sans-serif"} $svg]
} -result {{} 1}

test svg-fill {a solid point is filled with its curve colour and a hollow one is white with a stroke of it} -body {
    set svg [::pisco::svg::plot [sample_spec curves {{name a points {{0 5 0} {25 9 1}}} {name b points {{0 2 1}}}}]]
    join [lmap {circle paint} [regexp -all -inline {<circle [^>]* r="3" ([^/]*)/>} $svg] { set paint }] \n
} -result {fill="#b03a2e"
fill="white" stroke="#b03a2e" stroke-width="1.2"
fill="white" stroke="#1f618d" stroke-width="1.2"}

test svg-tick-pixels {each y label sits at its decade's pixel y and each x label at its tick's pixel x} -body {
    set svg [::pisco::svg::plot [points_spec {3.2 4700}]]
    list [regexp -all -inline {<text class="ytick" x="[^"]*" y="[^"]*"} $svg] \
        [lrange [regexp -all -inline {<text class="xtick" x="[^"]*"} $svg] 0 1]
} -result {{{<text class="ytick" x="70.00" y="344.00"} {<text class="ytick" x="70.00" y="269.00"} {<text class="ytick" x="70.00" y="194.00"} {<text class="ytick" x="70.00" y="119.00"} {<text class="ytick" x="70.00" y="44.00"}} {{<text class="xtick" x="92.93"} {<text class="xtick" x="167.56"}}}

test svg-title-centre {the title sits at half the canvas width, 360 of 720 px and 500 of 1000 px} -body {
    set found {}
    foreach width {720 1000} {
        set ::pisco::svg::width $width
        regexp {<text class="title" x="([^"]*)"} [::pisco::svg::plot [sample_spec]] -> x
        lappend found $x
    }
    set found
} -cleanup {
    set ::pisco::svg::width 720
} -result {360.00 500.00}

# REFUSALS OF PLOT

test svg-refuse-y-zero {a y of 0 cannot be drawn on a log axis} -body {
    ::pisco::svg::plot [points_spec {1 0 3}]
} -returnCodes error -result {curve 1 (curve 1), point 2: y 0 is not above zero, so the log axis cannot draw it}

test svg-refuse-y-negative {a negative y cannot be drawn on a log axis} -body {
    ::pisco::svg::plot [points_spec {1 2} {-3.5 4}]
} -returnCodes error -result {curve 2 (curve 2), point 1: y -3.5 is not above zero, so the log axis cannot draw it}

test svg-refuse-y-text {a y that is not a number fails} -body {
    ::pisco::svg::plot [points_spec {1 2O 3}]
} -returnCodes error -result {curve 1 (curve 1), point 2: y: '2O' is not a number}

test svg-refuse-y-nan {a y of NaN fails} -body {
    ::pisco::svg::plot [points_spec {1 NaN}]
} -returnCodes error -result {curve 1 (curve 1), point 2: y: 'NaN' is not a number}

test svg-refuse-x-below {an x of -55.01 lies below the range -55 to 150} -body {
    ::pisco::svg::plot [sample_spec curves {{name low points {{-55.01 5 1} {0 6 0}}}}]
} -returnCodes error -result {curve 1 (low), point 1: x -55.01 lies outside the x range -55 to 150}

test svg-refuse-x-above {an x of 150.01 lies above the range -55 to 150} -body {
    ::pisco::svg::plot [sample_spec curves {{name high points {{0 6 0} {150.01 5 1}}}}]
} -returnCodes error -result {curve 1 (high), point 2: x 150.01 lies outside the x range -55 to 150}

test svg-accept-x-ends {-55, -54.99, 149.99 and 150 lie inside the range and read back} -body {
    set plot [::pisco::svg::read_plot [::pisco::svg::plot [sample_spec curves {{name ends points {{-55 5 1} {-54.99 5 1} {149.99 6 1} {150 6 1}}}}]]]
    lmap point [dict get [lindex [dict get $plot curves] 0] points] { format %.2f [lindex $point 0] }
} -result {-55.00 -54.99 149.99 150.00}

test svg-refuse-x-text {an x that is not a number fails} -body {
    ::pisco::svg::plot [sample_spec curves {{name text points {{0 6 0} {25C 5 1}}}}]
} -returnCodes error -result {curve 1 (text), point 2: x: '25C' is not a number}

test svg-refuse-hollow-two {a hollow flag of 2 fails} -body {
    ::pisco::svg::plot [sample_spec curves {{name flag points {{0 6 0} {25 5 2}}}}]
} -returnCodes error -result {curve 1 (flag), point 2: hollow flag '2' is not 0 or 1}

test svg-refuse-short-point {a point of two values fails} -body {
    ::pisco::svg::plot [sample_spec curves {{name short points {{0 6}}}}]
} -returnCodes error -result {curve 1 (short), point 1: '0 6' is not x, y and hollow}

test svg-refuse-no-curves {a spec without curves fails} -body {
    ::pisco::svg::plot [sample_spec curves {}]
} -returnCodes error -result {plot spec has no curves}

test svg-refuse-empty-curve {a curve with no points fails} -body {
    ::pisco::svg::plot [sample_spec curves {{name full points {{0 6 0}}} {name empty points {}}}]
} -returnCodes error -result {curve 2 (empty) has no points}

test svg-refuse-missing-key {a spec without any one of its required keys fails, naming the key} -body {
    set spec [sample_spec]
    lmap key [dict keys [dict remove $spec note]] {
        catch {::pisco::svg::plot [dict remove $spec $key]} message
        set message
    }
} -result {{plot spec has no title} {plot spec has no x_label} {plot spec has no y_label} {plot spec has no x_range} {plot spec has no x_ticks} {plot spec has no bands} {plot spec has no band_label} {plot spec has no curves}}

test svg-accept-no-note {a spec without a note draws no note line} -body {
    regexp {class="note"} [::pisco::svg::plot [dict remove [sample_spec] note]]
} -result 0

test svg-refuse-too-many-curves {seven curves are more than the six colours} -body {
    ::pisco::svg::plot [points_spec 1 2 3 4 5 6 7]
} -returnCodes error -result {7 curves, more than the 6 colours of the palette}

test svg-accept-six-curves {six curves take the six colours} -body {
    llength [dict get [::pisco::svg::read_plot [::pisco::svg::plot [points_spec 1 2 3 4 5 6]]] curves]
} -result 6

test svg-refuse-x-tick-outside {an x tick of 151 lies outside the range -55 to 150} -body {
    ::pisco::svg::plot [sample_spec x_ticks {-50 0 50 100 151}]
} -returnCodes error -result {x tick 151 lies outside the x range -55 to 150}

test svg-refuse-one-x-tick {a single x tick could not be read back} -body {
    ::pisco::svg::plot [sample_spec x_ticks {25}]
} -returnCodes error -result {x_ticks needs at least two distinct values to be read back}

test svg-refuse-band-outside {a band past the end of the range fails} -body {
    ::pisco::svg::plot [sample_spec bands {{125 151}}]
} -returnCodes error -result {band 125 to 151 is not an interval inside the x range -55 to 150}

# REFUSALS OF READ_PLOT

set good [::pisco::svg::plot [sample_spec]]

test svg-read-empty {an empty string fails} -body {
    ::pisco::svg::read_plot ""
} -returnCodes error -result {SVG text is empty}

test svg-read-not-xml {a text that is not XML fails} -body {
    ::pisco::svg::read_plot [string range $good 0 end-20]
} -returnCodes error -match glob -result {SVG cannot be parsed: *}

test svg-read-no-ytick {an SVG without y labels fails} -body {
    regsub -all {<text class="ytick"[^>]*>[^<]*</text>} $good {} text
    ::pisco::svg::read_plot $text
} -returnCodes error -result {SVG has 0 ytick labels, at least two are needed}

test svg-read-one-ytick {an SVG with one y label fails} -body {
    set labels [regexp -all -inline {<text class="ytick"[^>]*>[^<]*</text>} $good]
    set text $good
    foreach label [lrange $labels 1 end] { set text [string map [list $label ""] $text] }
    ::pisco::svg::read_plot $text
} -returnCodes error -result {SVG has 1 ytick labels, at least two are needed}

test svg-read-one-xtick {an SVG with one x label fails} -body {
    set labels [regexp -all -inline {<text class="xtick"[^>]*>[^<]*</text>} $good]
    set text $good
    foreach label [lrange $labels 1 end] { set text [string map [list $label ""] $text] }
    ::pisco::svg::read_plot $text
} -returnCodes error -result {SVG has 1 xtick labels, at least two are needed}

# The second y label of a plot moved by some pixels
proc move_ytick {text pixels} {
    set label [lindex [regexp -all -inline {<text class="ytick"[^>]*>[^<]*</text>} $text] 1]
    if {![regexp {y="([^"]*)"} $label attribute y]} { error "no second y label" }
    set moved [string map [list $attribute [format {y="%.2f"} [expr {$y + $pixels}]]] $label]
    return [string map [list $label $moved] $text]
}

test svg-read-uneven-ytick {a y label moved by 0.02 px fails, one moved by 0.01 px reads} -body {
    list [catch {::pisco::svg::read_plot [move_ytick $good 0.02]} message] $message \
        [catch {::pisco::svg::read_plot [move_ytick $good -0.01]}]
} -result {1 {ytick 1 at y 269.02 is 0.020 px off the spacing of the other labels} 0}

test svg-read-garbled-ytick {a y label that is not a number fails} -body {
    regsub {(<text class="ytick"[^>]*>)10(</text>)} $good {\11O\2} text
    ::pisco::svg::read_plot $text
} -returnCodes error -result {ytick label: '1O' is not a number}

test svg-read-garbled-circle {a circle whose cx is not a number fails} -body {
    regsub {cx="[^"]*"} $good {cx="2O1.95"} text
    ::pisco::svg::read_plot $text
} -returnCodes error -result {curve 1 (worst A&B&C&D), point 1: cx: '2O1.95' is not a number}

test svg-read-count-differs {a polyline with more vertices than circles fails} -body {
    regsub {<circle [^>]*/>\n} $good {} text
    ::pisco::svg::read_plot $text
} -returnCodes error -result {curve 1 (worst A&B&C&D): polyline has 42 vertices but there are 41 points}

test svg-read-no-title {a curve without its title fails} -body {
    regsub {<title>[^<]*</title>} $good {} text
    ::pisco::svg::read_plot $text
} -returnCodes error -result {curve 1 has 0 title elements, not one}

test svg-read-unknown-fill {a circle filled with another colour fails} -body {
    regsub {fill="white" stroke="#b03a2e"} $good {fill="#00ff00" stroke="#b03a2e"} text
    ::pisco::svg::read_plot $text
} -returnCodes error -result {curve 1 (worst A&B&C&D), point 1: fill '#00ff00' is neither white nor the curve colour #b03a2e}

test svg-read-no-curve {an SVG without curves fails} -body {
    regsub -all {<g class="curve">.*?</g>\n} $good {} text
    ::pisco::svg::read_plot $text
} -returnCodes error -result {SVG has no curve}

test svg-read-not-svg {an XML text whose root is not svg fails} -body {
    ::pisco::svg::read_plot {<plot><text class="ytick" y="1">1</text></plot>}
} -returnCodes error -result {root element is plot, not svg in the SVG namespace}

cleanupTests
