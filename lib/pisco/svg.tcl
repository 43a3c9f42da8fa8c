namespace eval ::pisco::svg {
    variable namespace http://www.w3.org/2000/svg
    variable width 720
    variable height 480
    variable frame {78 44 690 344}      ;# left top right bottom of the plot area
    variable palette {#b03a2e #1f618d #404040 #1e8449 #b9770e #6c3483}
    variable decades_most 32
    variable required {title x_label y_label x_range x_ticks bands band_label curves}
}

proc ::pisco::svg::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc ::pisco::svg::number {text where} {
    if {[catch {::pisco::value number $text} value]} { error "$where: '$text' is not a number" }
    return $value
}

# Exponent of the decade at or below a value, and at or above it. Each is checked against the
# literal 1eN, because log10 rounds a value a hair past a decade (1000.0000000000001) onto it,
# and such a point would be drawn outside the axis.
proc ::pisco::svg::decade_below {value} {
    set exponent [expr {int(floor(log10($value)))}]
    if {[scan 1e[expr {$exponent + 1}] %g] <= $value} { incr exponent }
    if {[scan 1e$exponent %g] > $value} { incr exponent -1 }
    return $exponent
}

proc ::pisco::svg::decade_above {value} {
    set exponent [expr {int(ceil(log10($value)))}]
    if {[scan 1e[expr {$exponent - 1}] %g] >= $value} { incr exponent -1 }
    if {[scan 1e$exponent %g] < $value} { incr exponent }
    return $exponent
}

# WRITE

# Spec checked and put in plain numbers: x range, ticks, bands and each curve's points
proc ::pisco::svg::checked {spec} {
    variable required
    variable palette
    if {[catch {dict size $spec}]} { error "plot spec is not a dict" }
    foreach key $required {
        if {![dict exists $spec $key]} { error "plot spec has no $key" }
    }

    # x axis
    set range [dict get $spec x_range]
    if {[catch {llength $range} count] || $count != 2} { error "x_range '$range' is not two numbers" }
    lassign [lmap value $range { number $value x_range }] xmin xmax
    set span [join $range " to "]
    if {$xmin >= $xmax} { error "x_range $span does not increase" }
    set ticks {}
    foreach tick [dict get $spec x_ticks] {
        set value [number $tick "x tick"]
        if {$value < $xmin || $value > $xmax} { error "x tick $tick lies outside the x range $span" }
        lappend ticks $value
    }
    if {[llength [lsort -real -unique $ticks]] < 2} { error "x_ticks needs at least two distinct values to be read back" }
    set bands {}
    foreach band [dict get $spec bands] {
        if {[catch {llength $band} count] || $count != 2} { error "band '$band' is not two numbers" }
        lassign [lmap value $band { number $value band }] x0 x1
        if {$x0 >= $x1 || $x0 < $xmin || $x1 > $xmax} { error "band [join $band " to "] is not an interval inside the x range $span" }
        lappend bands [list $x0 $x1]
    }

    # curves
    set curves [dict get $spec curves]
    if {![llength $curves]} { error "plot spec has no curves" }
    if {[llength $curves] > [llength $palette]} {
        error "[llength $curves] curves, more than the [llength $palette] colours of the palette"
    }
    set checked {}
    set index 0
    foreach curve $curves {
        incr index
        if {[catch {dict size $curve}] || ![dict exists $curve name] || ![dict exists $curve points]} {
            error "curve $index has no name or no points key"
        }
        set where "curve $index ([dict get $curve name])"
        if {![llength [dict get $curve points]]} { error "$where has no points" }
        set points {}
        set position 0
        foreach point [dict get $curve points] {
            incr position
            if {[catch {llength $point} count] || $count != 3} { error "$where, point $position: '$point' is not x, y and hollow" }
            lassign $point x y hollow
            set x_value [number $x "$where, point $position: x"]
            set y_value [number $y "$where, point $position: y"]
            if {$x_value < $xmin || $x_value > $xmax} { error "$where, point $position: x $x lies outside the x range $span" }
            if {$y_value <= 0} { error "$where, point $position: y $y is not above zero, so the log axis cannot draw it" }
            if {$hollow ni {0 1}} { error "$where, point $position: hollow flag '$hollow' is not 0 or 1" }
            lappend points [list $x_value $y_value $hollow]
        }
        lappend checked [dict create name [dict get $curve name] points $points]
    }
    return [dict create xmin $xmin xmax $xmax ticks $ticks bands $bands curves $checked]
}

# Decades of the y axis: from the least y down and the greatest up, one decade at least
proc ::pisco::svg::y_decades {curves} {
    variable decades_most
    set values [concat {*}[lmap curve $curves { lmap point [dict get $curve points] { lindex $point 1 } }]]
    set low [decade_below [tcl::mathfunc::min {*}$values]]
    set high [decade_above [tcl::mathfunc::max {*}$values]]
    if {$high == $low} { incr high }
    if {$high - $low > $decades_most} {
        error "y values span [expr {$high - $low}] decades, more than the $decades_most that the axis can label"
    }
    return [list $low $high]
}

proc ::pisco::svg::plot {spec} {
    variable namespace
    variable width
    variable height
    variable frame
    variable palette
    set plot [checked $spec]
    set xmin [dict get $plot xmin]
    set xmax [dict get $plot xmax]
    set curves [dict get $plot curves]
    lassign [y_decades $curves] low high
    lassign $frame left top right bottom

    # each decade takes whole pixels, so every y tick lands exactly on a written coordinate
    set decade [expr {($bottom - $top) / ($high - $low)}]
    set top [expr {$bottom - $decade * ($high - $low)}]
    set scale [expr {double($right - $left) / ($xmax - $xmin)}]
    set px [list apply {{left xmin scale x} { format %.2f [expr {$left + ($x - $xmin) * $scale}] }} $left $xmin $scale]
    set py [list apply {{bottom low decade y} { format %.2f [expr {$bottom - (log10($y) - $low) * $decade}] }} $bottom $low $decade]

    set lines [list {<?xml version="1.0" encoding="UTF-8"?>} \
        "<svg xmlns=\"$namespace\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">" \
        "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"]

    # bands
    foreach band [dict get $plot bands] {
        lassign $band x0 x1
        set x [{*}$px $x0]
        set centre [expr {($x + [{*}$px $x1]) / 2.0}]
        set label_y [expr {$top + 6.0}]
        lappend lines [format {<rect class="band" x="%s" y="%.2f" width="%.2f" height="%.2f" fill="#ececec"/>} \
            $x $top [expr {[{*}$px $x1] - $x}] [expr {$bottom - $top}]] \
            [format {<text class="band-label" x="%.2f" y="%.2f" transform="rotate(-90 %.2f %.2f)" text-anchor="end" dominant-baseline="middle" font-size="11" fill="#606060">%s</text>} \
                $centre $label_y $centre $label_y [escape [dict get $spec band_label]]]
    }

    # y axis
    for {set exponent $low} {$exponent <= $high} {incr exponent} {
        set value [scan 1e$exponent %g]
        set y [{*}$py $value]
        lappend lines \
            [format {<line class="grid" x1="%.2f" y1="%s" x2="%.2f" y2="%s" stroke="#d0d0d0" stroke-width="0.5"/>} $left $y $right $y] \
            [format {<line class="tick" x1="%.2f" y1="%s" x2="%.2f" y2="%s" stroke="black"/>} [expr {$left - 5}] $y $left $y] \
            [format {<text class="ytick" x="%.2f" y="%s" text-anchor="end" dominant-baseline="middle">%g</text>} [expr {$left - 8}] $y $value]
    }
    set middle [expr {($top + $bottom) / 2.0}]
    lappend lines [format {<text class="ylabel" x="18.00" y="%.2f" transform="rotate(-90 18.00 %.2f)" text-anchor="middle" dominant-baseline="middle">%s</text>} \
        $middle $middle [escape [dict get $spec y_label]]]

    # x axis
    foreach tick [dict get $plot ticks] {
        set x [{*}$px $tick]
        lappend lines \
            [format {<line class="tick" x1="%s" y1="%.2f" x2="%s" y2="%.2f" stroke="black"/>} $x $bottom $x [expr {$bottom + 5}]] \
            [format {<text class="xtick" x="%s" y="%.2f" text-anchor="middle">%g</text>} $x [expr {$bottom + 18}] $tick]
    }
    lappend lines [format {<text class="xlabel" x="%.2f" y="%.2f" text-anchor="middle">%s</text>} \
        [expr {($left + $right) / 2.0}] [expr {$bottom + 38}] [escape [dict get $spec x_label]]]
    lappend lines [format {<rect class="frame" x="%.2f" y="%.2f" width="%.2f" height="%.2f" fill="none" stroke="black"/>} \
        $left $top [expr {$right - $left}] [expr {$bottom - $top}]]

    # curves and legend
    set legend {}
    foreach curve $curves {
        set colour [lindex $palette [llength $legend]]
        set name [escape [dict get $curve name]]
        set vertices [lmap point [dict get $curve points] { string cat [{*}$px [lindex $point 0]] , [{*}$py [lindex $point 1]] }]
        lappend lines {<g class="curve">} "<title>$name</title>" \
            "<polyline class=\"line\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\" points=\"[join $vertices]\"/>"
        foreach point [dict get $curve points] {
            lassign $point x y hollow
            set fill [expr {$hollow ? "fill=\"white\" stroke=\"$colour\" stroke-width=\"1.2\"" : "fill=\"$colour\""}]
            lappend lines "<circle class=\"point\" cx=\"[{*}$px $x]\" cy=\"[{*}$py $y]\" r=\"3\" $fill/>"
        }
        lappend lines </g>

        # legend rows under the x axis, a second column from the fourth curve on
        set row [expr {[llength $legend] % 3}]
        set x [expr {$left + ([llength $legend] / 3) * ($right - $left) / 2.0}]
        set y [expr {$bottom + 58 + 18 * $row}]
        lappend legend [format {<line x1="%.2f" y1="%.2f" x2="%.2f" y2="%.2f" stroke="%s" stroke-width="1.5"/>} \
                $x $y [expr {$x + 24}] $y $colour]\n[format \
            {<text class="legend-label" x="%.2f" y="%.2f" dominant-baseline="middle">%s</text>} [expr {$x + 30}] $y $name]
    }
    lappend lines {<g class="legend">} {*}$legend </g>

    # title and note
    lappend lines [format {<text class="title" x="%.2f" y="24.00" text-anchor="middle" font-size="15" font-weight="bold">%s</text>} \
        [expr {$width / 2.0}] [escape [dict get $spec title]]]
    if {[dict exists $spec note] && [dict get $spec note] ne ""} {
        lappend lines [format {<text class="note" x="%.2f" y="%.2f" font-size="11">%s</text>} \
            $left [expr {$height - 12}] [escape [dict get $spec note]]]
    }
    lappend lines </svg>
    return [join $lines \n]\n
}

# READ BACK

# Attribute of an element read as a number; a missing one reads as '' and fails
proc ::pisco::svg::attribute_number {node name where} {
    set text [expr {[$node hasAttribute $name] ? [$node getAttribute $name] : ""}]
    return [number $text "$where $name"]
}

# Pixel to data mapping of one axis from its tick labels, as offset and slope of pixel against
# the value (log10 of the value on the y axis). Every tick must lie within 0.01 px of the line
# through the two outermost, which also holds the decades evenly spaced.
proc ::pisco::svg::axis {root class coordinate logarithmic} {
    set ticks {}
    foreach node [$root selectNodes "//svg:text\[@class='$class'\]"] {
        set label [string trim [$node asText]]
        set value [number $label "$class label"]
        set pixel [attribute_number $node $coordinate "$class '$label'"]
        if {$logarithmic} {
            if {$value <= 0} { error "$class label $label is not above zero on a log axis" }
            set value [expr {log10($value)}]
        }
        lappend ticks [list $value $pixel $label]
    }
    if {[llength $ticks] < 2} { error "SVG has [llength $ticks] $class labels, at least two are needed" }
    set ticks [lsort -real -index 0 $ticks]
    lassign [lindex $ticks 0] first_value first_pixel
    lassign [lindex $ticks end] last_value last_pixel
    if {$last_value == $first_value} { error "every $class label reads [lindex $ticks 0 2]" }
    set slope [expr {($last_pixel - $first_pixel) / ($last_value - $first_value)}]
    if {$slope == 0} { error "every $class label lies at $coordinate $first_pixel" }

    # 1e-9 keeps the limit itself from failing on the last bit of a double
    foreach tick $ticks {
        lassign $tick value pixel label
        set off [expr {$pixel - $first_pixel - $slope * ($value - $first_value)}]
        if {abs($off) > 0.01 + 1e-9} {
            error [format "%s %s at %s %s is %.3f px off the spacing of the other labels" $class $label $coordinate $pixel $off]
        }
    }
    return [dict create value $first_value pixel $first_pixel slope $slope logarithmic $logarithmic \
        labels [lmap tick $ticks { lindex $tick 2 }]]
}

proc ::pisco::svg::to_value {mapping pixel} {
    set value [expr {[dict get $mapping value] + ($pixel - [dict get $mapping pixel]) / [dict get $mapping slope]}]
    if {[dict get $mapping logarithmic]} { return [expr {10.0 ** $value}] }
    return $value
}

proc ::pisco::svg::read_plot {text} {
    variable namespace
    package require tdom
    if {[string trim $text] eq ""} { error "SVG text is empty" }
    if {[catch {dom parse $text} document]} { error "SVG cannot be parsed: $document" }
    $document selectNodesNamespaces [list svg $namespace]
    set status [catch {document_plot [$document documentElement]} plot]
    $document delete
    if {$status} { error $plot }
    return $plot
}

proc ::pisco::svg::document_plot {root} {
    variable namespace
    if {[$root nodeName] ne "svg" || [$root namespaceURI] ne $namespace} {
        error "root element is [$root nodeName], not svg in the SVG namespace"
    }
    set xaxis [axis $root xtick x 0]
    set yaxis [axis $root ytick y 1]

    set curves {}
    set index 0
    foreach group [$root selectNodes {//svg:g[@class='curve']}] {
        incr index
        set titles [$group selectNodes svg:title]
        if {[llength $titles] != 1} { error "curve $index has [llength $titles] title elements, not one" }
        set name [[lindex $titles 0] asText]
        set where "curve $index ($name)"
        set polylines [$group selectNodes svg:polyline]
        if {[llength $polylines] != 1} { error "$where has [llength $polylines] polylines, not one" }
        set polyline [lindex $polylines 0]
        if {![$polyline hasAttribute stroke]} { error "$where: polyline has no stroke" }
        set colour [$polyline getAttribute stroke]

        # line
        set line {}
        set text [expr {[$polyline hasAttribute points] ? [string trim [$polyline getAttribute points]] : ""}]
        foreach vertex [regexp -all -inline {\S+} $text] {
            set pair [split $vertex ,]
            if {[llength $pair] != 2} { error "$where: polyline vertex '$vertex' is not x,y" }
            lassign $pair x y
            lappend line [list [to_value $xaxis [number $x "$where: polyline x"]] \
                [to_value $yaxis [number $y "$where: polyline y"]]]
        }

        # points
        set points {}
        set position 0
        foreach circle [$group selectNodes svg:circle] {
            incr position
            set x [attribute_number $circle cx "$where, point $position:"]
            set y [attribute_number $circle cy "$where, point $position:"]
            set fill [expr {[$circle hasAttribute fill] ? [$circle getAttribute fill] : ""}]
            if {$fill eq "white"} {
                set hollow 1
            } elseif {$fill eq $colour} {
                set hollow 0
            } else {
                error "$where, point $position: fill '$fill' is neither white nor the curve colour $colour"
            }
            lappend points [list [to_value $xaxis $x] [to_value $yaxis $y] $hollow]
        }
        if {![llength $points]} { error "$where has no points" }
        if {[llength $line] != [llength $points]} {
            error "$where: polyline has [llength $line] vertices but there are [llength $points] points"
        }
        lappend curves [dict create name $name points $points line $line]
    }
    if {![llength $curves]} { error "SVG has no curve" }

    set bands {}
    foreach rect [$root selectNodes {//svg:rect[@class='band']}] {
        set x [attribute_number $rect x "band"]
        set width [attribute_number $rect width "band"]
        lappend bands [list [to_value $xaxis $x] [to_value $xaxis [expr {$x + $width}]]]
    }

    set titles [$root selectNodes {//svg:text[@class='title']}]
    if {[llength $titles] != 1} { error "SVG has [llength $titles] title lines, not one" }
    set title [[lindex $titles 0] asText]
    return [dict create title $title curves $curves bands $bands \
        x_ticks [dict get $xaxis labels] y_ticks [dict get $yaxis labels]]
}
