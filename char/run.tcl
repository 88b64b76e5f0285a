#!/usr/bin/env tclsh
# ------------------------------------------------------------
# run.tcl  CG device characterisation over three corners
# ------------------------------------------------------------

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh char/run.tcl OUTDIR"
    exit 2
}
set outdir [file normalize [lindex $argv 0]]

if {[info exists env(PDK_ROOT)]} {
    set pdk [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
} else {
    set pdk /opt/pdk/ihp-sg13g2/libs.tech/ngspice
}

# ------------------------------------------------------------
# Corners and grid
# ------------------------------------------------------------

#   name     mos     res      cap      vdd   temp
set corners {
    tt       mos_tt  res_typ  cap_typ  1.20    27
    ss_cold  mos_ss  res_wcs  cap_wcs  1.14   -40
    ff_hot   mos_ff  res_bcs  cap_bcs  1.26   105
}

set lengths  {0.13 0.16 0.2}
set currents {0.35 0.45 0.5}
set drops    {0.3 0.4}

set points {}
foreach length $lengths {
    foreach current $currents {
        foreach drop $drops {
            lappend points [list $length $current $drop]
        }
    }
}

# ------------------------------------------------------------
# Helpers
# ------------------------------------------------------------

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc setup_corner {dir mos res cap vdd temp} {
    global pdk
    file mkdir $dir

    set init "set num_threads=1\nset ng_nomodcheck\n"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $pdk osdi $model.osdi]
        if {![file exists $path]} { fail "missing $path" }
        append init "osdi $path\n"
    }
    write_file [file join $dir .spiceinit] $init

    set models [file join $pdk models]
    foreach library {cornerMOSlv cornerRES cornerCAP} {
        set path [file join $models $library.lib]
        if {![file exists $path]} { fail "missing $path" }
    }
    set header ""
    append header ".lib [file join $models cornerMOSlv.lib] $mos\n"
    append header ".lib [file join $models cornerRES.lib] $res\n"
    append header ".lib [file join $models cornerCAP.lib] $cap\n"
    append header ".param vsup = $vdd\n"
    append header ".param tcel = $temp\n"
    append header ".temp $temp\n"
    append header ".csparam vsup = {vsup}\n"
    append header ".csparam tcel = {tcel}\n"
    write_file [file join $dir corner.inc] $header
}

proc write_points {dir {widths_n {}} {widths_p {}}} {
    global points
    set lg {}
    set ib {}
    set dr {}
    foreach point $points {
        lassign $point length current drop
        lappend lg ${length}e-6
        lappend ib ${current}e-3
        lappend dr $drop
    }
    set text ".control\n"
    append text "compose lg_list   values [join $lg]\n"
    append text "compose ib_list   values [join $ib]\n"
    append text "compose drop_list values [join $dr]\n"
    if {[llength $widths_n]} {
        append text "compose wn_list   values [join $widths_n]\n"
        append text "compose wp_list   values [join $widths_p]\n"
    }
    append text ".endc\n"
    write_file [file join $dir points.inc] $text
}

# ngspice -b exits with 0 after most netlist and control errors, so its
# logs are searched for them as well.
proc run_deck {dir deck tag expected} {
    global here
    set source [file join $here $deck]
    set log [file join $dir [file rootname $deck].log]
    set errors [file join $dir [file rootname $deck].err]
    set previous [pwd]
    cd $dir
    set status [catch {exec ngspice -b $source > $log 2> $errors} message]
    cd $previous
    if {$status} { fail "$deck in $dir: $message" }

    set text ""
    foreach path [list $errors $log] {
        set channel [open $path]
        append text [read $channel]
        close $channel
    }
    if {[regexp -line {^.*(Error:|FAIL ).*$} $text line]} {
        fail "$deck in $dir: $line"
    }

    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $tag} { lappend rows [lrange $fields 1 end] }
    }
    if {[llength $rows] != $expected} {
        fail "$deck in $dir: [llength $rows] $tag rows, expected $expected"
    }
    return $rows
}

proc point_cells {index} {
    global points
    lassign [lindex $points $index] length current drop
    return [list [format %.2f $length] [format %.2f $current] \
        [format %.2f $drop]]
}

proc number {value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "not a number: $value"
    }
    return $value
}

# aligned table, also valid as an RST simple table
proc table {header rows} {
    set widths {}
    foreach cell $header { lappend widths [string length $cell] }
    foreach row $rows {
        set index 0
        foreach cell $row {
            set size [string length $cell]
            if {$size > [lindex $widths $index]} { lset widths $index $size }
            incr index
        }
    }
    set rule {}
    foreach width $widths { lappend rule [string repeat = $width] }
    set rule [join $rule "  "]

    set lines [list $rule]
    foreach group [list [list $header] $rows] {
        foreach row $group {
            set cells {}
            foreach cell $row width $widths {
                lappend cells [format "%-*s" $width $cell]
            }
            lappend lines [string trimright [join $cells "  "]]
        }
        lappend lines $rule
    }
    return [join $lines \n]
}

# ------------------------------------------------------------
# Widths at tt
# ------------------------------------------------------------

set count [llength $points]
lassign [lrange $corners 0 5] name mos res cap vdd temp
set dir [file join $outdir $name]
setup_corner $dir $mos $res $cap $vdd $temp
write_points $dir

set widths_n {}
set widths_p {}
foreach row [run_deck $dir cg_size.sp SIZE $count] {
    lassign $row index width_n width_p
    lappend widths_n [number $width_n]
    lappend widths_p [number $width_p]
}

# ------------------------------------------------------------
# Device and input studies at every corner
# ------------------------------------------------------------

set report {}

foreach {name mos res cap vdd temp} $corners {
    set dir [file join $outdir $name]
    setup_corner $dir $mos $res $cap $vdd $temp
    write_points $dir $widths_n $widths_p

    set device [run_deck $dir cg_device.sp DEVICE [expr {2*$count}]]
    set input [run_deck $dir cg_input.sp INPUT $count]
    set title "corner $name ($mos, $res, $cap, vdd $vdd V, $temp C)"

    # device tables
    foreach type {nmos pmos} gate {vg1 vg2} {
        set rows {}
        foreach row $device {
            lassign $row kind index width vgs vth gm gmb gds ids gmid ic vg margin
            if {$kind ne $type} continue
            lappend rows [concat [point_cells $index] \
                [format %.0f [expr {[number $width]*1e6}]] \
                [format %.3f [number $vgs]] \
                [format %.3f [number $vth]] \
                [format %.2f [expr {[number $gm]*1e3}]] \
                [format %.2f [expr {[number $gmb]*1e3}]] \
                [format %.3f [expr {[number $gds]*1e3}]] \
                [format %.1f [number $gmid]] \
                [format %.2f [number $ic]] \
                [format %.3f [number $vg]] \
                [format %.0f [expr {[number $margin]*1e3}]]]
        }
        set header [list L/um I/mA drop/V W/um VGS/V Vth/V gm/mS gmb/mS \
            gds/mS gm/ID IC $gate/V margin/mV]
        append report "Device [string toupper $type], $title\n\n"
        append report [table $header $rows] "\n\n"
    }

    # input table
    set rows {}
    foreach row $input {
        lassign $row index g1 c1 cr1 g2 c2 cr2
        lappend rows [concat [point_cells $index] \
            [format %.2f [expr {[number $g1]*1e3}]] \
            [format %.3f [expr {[number $c1]*1e12}]] \
            [format %.2f [expr {[number $g2]*1e3}]] \
            [format %.3f [expr {[number $c2]*1e12}]] \
            [format %.1f [expr {[number $cr1]*1e15}]] \
            [format %.2f [expr {($g1 + $g2)*1e3}]] \
            [format %.3f [expr {($c1 + $c2)*1e12}]]]
    }
    set header [list L/um I/mA drop/V ReY1/mS C1/pF ReY2/mS C2/pF CRS/fF \
        ReY/mS C/pF]
    append report "Input admittance at 2.5 GHz, $title\n\n"
    append report [table $header $rows] "\n\n"
}

set path [file join $outdir characterisation.txt]
write_file $path $report
puts -nonewline $report
puts "written $path"
