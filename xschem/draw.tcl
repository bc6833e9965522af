# ninramp schematics: xschem schematics and symbols drawn from Tcl cell descriptions

namespace eval nr::schematic {
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname $folder]

    # folders searched for the symbols of our own cells that have no description
    variable symbol_folders [list $folder]

    # descriptions: name -> {source ports instances}
    variable cells {}

    # kit and xschem symbols read so far: reference -> symbol
    variable symbols {}

    variable version "xschem version=3.4.7 file_version=1.2"

    # kind -> symbol, library, description pin -> symbol pin, required and optional parameters
    variable kinds {
        nmos {symbol sg13g2_pr/sg13_lv_nmos.sym library kit
              pins {D D G G S S B B} required {w l} optional {ng 1}}
        pmos {symbol sg13g2_pr/sg13_lv_pmos.sym library kit
              pins {D D G G S S B B} required {w l} optional {ng 1}}
        cmim {symbol sg13g2_pr/cap_cmim.sym library kit
              pins {PLUS c0 MINUS c1} required {w l} optional {}}
        rppd {symbol sg13g2_pr/rppd.sym library kit
              pins {P P M M} required {w l} optional {b 0 body sub!}}
        vsource {symbol devices/vsource.sym library devices
              pins {P p M m} required {value} optional {}}
        isource {symbol devices/isource.sym library devices
              pins {P p M m} required {value} optional {}}
        capacitor {symbol devices/capa.sym library devices
              pins {P p M m} required {value} optional {}}
        resistor {symbol devices/res.sym library devices
              pins {P P M M} required {value} optional {}}
        code {symbol devices/code_shown.sym library devices
              pins {} required {text} optional {}}
    }

    # SPICE element letters that xschem writes as given
    variable letters {vsource V isource I capacitor C resistor R}

    # drawing
    variable pin_pitch 20
    variable port_pitch 40
    variable gap 60
    variable label_char 10
    variable code_line 20
    variable symbol_char 6
}

proc nr::schematic::fail {cell message} {
    return -code error -errorcode {NINRAMP SCHEMATIC} "schematic $cell: $message"
}

# Descriptions

proc nr::schematic::cell {name body} {
    variable cells
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail $name "cell names are a letter followed by letters, digits and underscores"
    }
    if {[dict exists $cells $name]} {
        fail $name "described twice, in [dict get $cells $name source] and [source_name]"
    }
    if {[catch {llength $body} count] || $count % 2} {
        fail $name "the description is not a list of keys and values"
    }
    set ports {}
    set instances {}
    foreach {key value} $body {
        switch -- $key {
            ports {set ports $value}
            instances {set instances $value}
            default {fail $name "unknown key '$key', a description has ports and instances"}
        }
    }
    if {[catch {llength $ports} count] || $count % 2} {
        fail $name "ports is not a list of names and directions"
    }
    if {[catch {llength $instances} count] || $count % 2} {
        fail $name "instances is not a list of names and devices"
    }
    dict set cells $name [dict create source [source_name] ports $ports instances $instances]
    return $name
}

# Testbench of the whole clock with the measurement of bench/CONTROL.ctl:
# the user's NMOS sink on ICTL through a 0 V source (VPIN) that reads the
# pin current, with 1 pF on its gate line, EN rising at 50 ns, the trim set
# by b0 to b5
# and 1 pF on CLK. Each pair of edits replaces one whole line of the
# measurement, and changes replaces instances by name in place.
proc nr::schematic::clock_bench {name control {edits {}} {changes {}}} {
    set text [control_text $name $control]
    foreach {line replacement} $edits {
        set lines [split $text \n]
        set index [lsearch -exact $lines $line]
        if {$index < 0} {
            fail $name "bench/$control.ctl has no line '$line'"
        }
        set text [join [lreplace $lines $index $index $replacement] \n]
    }

    set instances [dict create \
        VVDD {vsource P VDD M 0 value {{vdd}}} \
        IREF {isource P 0 M NREF value {{ictl}}} \
        MREF {nmos D NREF G NREF S 0 B 0 w 16 l 4 ng 4} \
        CREF {capacitor P NREF M 0 value 1p} \
        MSINK {nmos D NSINK G NREF S 0 B 0 w 16 l 4 ng 4} \
        VPIN {vsource P ICTL M NSINK value 0} \
        VEN {vsource P EN M 0 value {PWL(0 0 50n 0 50.2n {vdd*enable})}} \
        VT5 {vsource P T[5] M 0 value {{vdd*b5}}} \
        VT4 {vsource P T[4] M 0 value {{vdd*b4}}} \
        VT3 {vsource P T[3] M 0 value {{vdd*b3}}} \
        VT2 {vsource P T[2] M 0 value {{vdd*b2}}} \
        VT1 {vsource P T[1] M 0 value {{vdd*b1}}} \
        VT0 {vsource P T[0] M 0 value {{vdd*b0}}} \
        CLOAD {capacitor P CLK M 0 value 1p} \
        XDUT {ninramp_clock VDD VDD VSS 0 ICTL ICTL EN EN TRIM[5:0] T[5:0] CLK CLK} \
        MODELS {code text {.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param ictl=@ICONTROL@ enable=1 b0=1 b1=0 b2=0 b3=1 b4=1 b5=0
.nodeset v(XXDUT.VREF1)=0.4 v(XXDUT.VREF2)=0.12
.option cshunt=1e-16}}]
    dict for {instance device} $changes {
        if {![dict exists $instances $instance]} {
            fail $name "the clock testbench has no instance $instance to change"
        }
        dict set instances $instance $device
    }

    # the mirror's input is the sizing's Icontrol of 10 MHz, in the deck's
    # parameter and as the vector icontrol_sized of the measurement
    set icontrol [icontrol]
    set models [dict get $instances MODELS]
    dict set instances MODELS [lreplace $models 2 2 [string map [list @ICONTROL@ $icontrol] [lindex $models 2]]]
    dict set instances MEASURE [list code text [sized_measurement $name $control $text $icontrol]]
    return [cell $name [list ports {} instances $instances]]
}

# The measurement bench/CONTROL.ctl, with each line '* paste FILE' replaced
# by the text of bench/FILE, which several blocks share
proc nr::schematic::control_text {name control} {
    set text [read_bench_file $name $control.ctl]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\* paste (\S+)$} $line -> file]} {
            lappend lines [read_bench_file $name $file]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# The measurement of bench/CONTROL.ctl with Icontrol set as the vector
# icontrol_sized on the line after .control. The tests write their stand-in
# decks through this proc too, with an Icontrol of their own.
proc nr::schematic::sized_measurement {name control text icontrol} {
    if {![regexp {^(\d+(\.\d*)?|\.\d+)[fpnum]?$} $icontrol number] || [scan $number %f] <= 0} {
        fail $name "Icontrol '$icontrol' for bench/$control.ctl is not a positive number in ngspice's notation"
    }
    set lines [split $text \n]
    set index [lsearch -exact $lines .control]
    if {$index < 0} {
        fail $name "bench/$control.ctl has no .control line"
    }
    return [join [linsert $lines [expr {$index + 1}] \
        "* the sizing's Icontrol of 10 MHz (build/sizing/sizes.tcl)" \
        "let icontrol_sized = $icontrol"] \n]
}

proc nr::schematic::read_bench_file {name file} {
    variable root
    set path [file join $root bench $file]
    if {[catch {open $path r} handle]} {
        fail $name "no measurement $path"
    }
    set text [read -nonewline $handle]
    close $handle
    return $text
}

# Testbench of the recovery bench: the clock testbench with a pulse on EN
# and .ic on the four capacitors, the watchdog and both latches, at code 25.
# Without the .ic the operating point settles with the watchdog capacitor at
# VDD, since its current has no DC path, so every case would start with a
# preset that the watchdog never had to find (design review R17).
proc nr::schematic::recovery_bench {name {edits {}}} {
    return [clock_bench $name recovery $edits [dict create \
        VEN {vsource P EN M 0 value {PWL(0 {vdd} {pulse_at} {vdd} {pulse_at+0.1n} 0 {pulse_at+pulse_width} 0 {pulse_at+pulse_width+0.1n} {vdd})}} \
        VT5 {vsource P T[5] M 0 value 0} \
        VT4 {vsource P T[4] M 0 value {{vdd}}} \
        VT3 {vsource P T[3] M 0 value {{vdd}}} \
        VT2 {vsource P T[2] M 0 value 0} \
        VT1 {vsource P T[1] M 0 value 0} \
        VT0 {vsource P T[0] M 0 value {{vdd}}} \
        MODELS {code text {.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param ictl=@ICONTROL@ pulse_at=1 pulse_width=2n
.param c1_ic=0 c2_ic=0 c3_ic=0 c4_ic=0 latch_ic=0
.nodeset v(XXDUT.VREF1)=0.4 v(XXDUT.VREF2)=0.12
.ic v(XXDUT.XXCORE.C1)={c1_ic} v(XXDUT.XXCORE.C2)={c2_ic} v(XXDUT.XXCORE.C3)={c3_ic} v(XXDUT.XXCORE.C4)={c4_ic}
+ v(XXDUT.IWD)=0 v(XXDUT.XXCORE.PRESET)={vdd*latch_ic} v(XXDUT.XXCORE.HELD)={vdd*(1-latch_ic)}
+ v(XXDUT.Q)=0 v(XXDUT.XXLATCH.QB)={vdd}
.option cshunt=1e-16}}]]
}

proc nr::schematic::names {} {
    variable cells
    return [dict keys $cells]
}

proc nr::schematic::is_bench {name} {
    return [string match tb_* $name]
}

# The description file relative to the repository, as named in the headers
proc nr::schematic::source_name {} {
    variable root
    set script [info script]
    if {$script eq ""} {
        return "an interactive session"
    }
    set script [file normalize $script]
    if {[string first $root/ $script] == 0} {
        return [string range $script [string length $root/] end]
    }
    return $script
}

# Nets and names
#
# A name is NAME, NAME[i] or NAME[a:b]; a bus NAME[a:b] counts from a to b.

proc nr::schematic::bits {cell text what} {
    if {[regexp {^([A-Za-z0-9_!]+)$} $text]} {
        return [list $text]
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*\[(0|[1-9][0-9]*)\]$} $text]} {
        return [list $text]
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[(0|[1-9][0-9]*):(0|[1-9][0-9]*)\]$} $text -> base first last]} {
        set step [expr {$first <= $last ? 1 : -1}]
        set bits {}
        for {set index $first} {$index != $last + $step} {incr index $step} {
            lappend bits "$base\[$index\]"
        }
        return $bits
    }
    fail $cell "$what '$text' is not a name, NAME\[i\] or NAME\[a:b\]"
}

proc nr::schematic::instance_count {cell name} {
    if {[regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        return 1
    }
    if {[regexp {^[A-Za-z][A-Za-z0-9_]*\[(0|[1-9][0-9]*):(0|[1-9][0-9]*)\]$} $name -> first last]} {
        return [expr {abs($first - $last) + 1}]
    }
    fail $cell "instance name '$name' is not NAME or NAME\[a:b\]"
}

proc nr::schematic::base_name {name} {
    return [lindex [split $name \[] 0]
}

# Numbers as written into the drawing and the attributes
proc nr::schematic::number {value} {
    if {$value == round($value)} {
        return [expr {round($value)}]
    }
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

proc nr::schematic::figure {value} {
    return [format %.10g $value]
}

# Symbols
#
# A symbol is a dict: pins (name -> {x y}), order (pin names in file order)
# and box {xmin ymin xmax ymax} of its drawing, pins included.

proc nr::schematic::read_symbol_text {text} {
    set pins {}
    set order {}
    set xs {}
    set ys {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> x1 y1 x2 y2 properties]} {
            if {![regexp {(?:^|\s)name=(\S+)} $properties -> pin]} {
                error "pin box without a name: $line"
            }
            dict set pins $pin [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            lappend order $pin
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        } elseif {[regexp {^[LB] \d+ (\S+) (\S+) (\S+) (\S+) } $line -> x1 y1 x2 y2]} {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        } elseif {[regexp {^P \d+ \d+ ([-0-9. ]+) \{} $line -> points]} {
            foreach {x y} $points {
                lappend xs $x
                lappend ys $y
            }
        } elseif {[regexp {^A \d+ (\S+) (\S+) (\S+) } $line -> x y radius]} {
            lappend xs [expr {$x - $radius}] [expr {$x + $radius}]
            lappend ys [expr {$y - $radius}] [expr {$y + $radius}]
        }
    }
    if {![llength $xs]} {
        set box {0 0 0 0}
    } else {
        set xs [lsort -real $xs]
        set ys [lsort -real $ys]
        set box [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
    }
    return [dict create pins $pins order $order box $box]
}

proc nr::schematic::library_folder {library} {
    if {$library eq "kit"} {
        set root /opt/pdk
        if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
            set root $::env(PDK_ROOT)
        }
        set folder $root/ihp-sg13g2/libs.tech/xschem
        if {![file isdirectory $folder/sg13g2_pr]} {
            error "no ihp-sg13g2 xschem symbols under $root"
        }
        return $folder
    }
    set candidates {}
    if {[info exists ::env(XSCHEM_SHAREDIR)] && $::env(XSCHEM_SHAREDIR) ne ""} {
        lappend candidates $::env(XSCHEM_SHAREDIR)/xschem_library
    }
    set program [auto_execok xschem]
    if {$program ne ""} {
        set prefix [file dirname [file dirname [file normalize [lindex $program 0]]]]
        lappend candidates $prefix/share/xschem/xschem_library
    }
    lappend candidates /usr/local/share/xschem/xschem_library /usr/share/xschem/xschem_library
    foreach candidate $candidates {
        if {[file isdirectory $candidate/devices]} {
            return $candidate
        }
    }
    error "no xschem devices library in [join $candidates {, }]"
}

proc nr::schematic::symbol {cell kind} {
    variable symbols
    variable kinds
    variable cells
    variable symbol_folders
    if {[dict exists $kinds $kind]} {
        set reference [dict get $kinds $kind symbol]
        if {![dict exists $symbols $reference]} {
            if {[catch {library_folder [dict get $kinds $kind library]} folder]} {
                fail $cell $folder
            }
            dict set symbols $reference [read_symbol_file $cell $folder/$reference]
        }
        return [dict get $symbols $reference]
    }

    # own cells: a description of this run first, then a symbol file
    if {[dict exists $cells $kind] && ![is_bench $kind]} {
        return [read_symbol_text [symbol_text $kind]]
    }
    foreach folder $symbol_folders {
        if {[file exists $folder/$kind.sym]} {
            return [read_symbol_file $cell $folder/$kind.sym]
        }
    }
    fail $cell "unknown instance kind '$kind': neither one of [join [dict keys $kinds] {, }] nor a cell with a description or a symbol in [join $symbol_folders {, }]"
}

proc nr::schematic::read_symbol_file {cell path} {
    if {[catch {open $path r} handle]} {
        fail $cell "cannot read symbol $path"
    }
    set text [read $handle]
    close $handle
    return [read_symbol_text $text]
}

# Checks a description and returns its parts ready to draw:
# ports {name direction bits}, instances {name kind count symbol pins params}
# where pins is a dict description pin -> net.
proc nr::schematic::check {name} {
    variable cells
    variable kinds
    variable letters
    if {![dict exists $cells $name]} {
        fail $name "no description"
    }
    set description [dict get $cells $name]
    set bench [is_bench $name]

    # ports
    set ports {}
    set port_bits {}
    foreach {port direction} [dict get $description ports] {
        if {$direction ni {in out inout}} {
            fail $name "port $port has direction '$direction', not in, out or inout"
        }
        set bits [bits $name $port "port"]
        foreach bit $bits {
            if {[dict exists $port_bits $bit]} {
                fail $name "port $bit is listed twice"
            }
            dict set port_bits $bit 0
        }
        lappend ports [list $port $direction $bits]
    }
    if {$bench && [llength $ports]} {
        fail $name "a testbench has no ports"
    }
    if {!$bench && ![llength $ports]} {
        fail $name "no ports"
    }

    # instances
    set instances {}
    set uses {}
    set users {}
    set spice_names {}
    foreach {instance spec} [dict get $description instances] {
        set count [instance_count $name $instance]
        if {[catch {llength $spec} length] || $length % 2 != 1} {
            fail $name "instance $instance is not a kind followed by pins and parameters"
        }
        set kind [lindex $spec 0]
        if {$kind eq $name} {
            fail $name "$instance: a cell cannot hold an instance of itself"
        }
        set symbol [symbol $name $kind]
        if {[dict exists $kinds $kind]} {
            set pin_map [dict get $kinds $kind pins]
            set required [dict get $kinds $kind required]
            set params [dict get $kinds $kind optional]
            if {$kind ni {vsource isource capacitor resistor code}} {
                set spice_name X$instance
            } else {
                set spice_name $instance
            }
        } else {
            set pin_map {}
            foreach pin [dict get $symbol order] {
                dict set pin_map $pin $pin
            }
            set required {}
            set params {}
            set spice_name X$instance
        }
        if {[dict exists $letters $kind]
            && ![string equal -nocase -length 1 [dict get $letters $kind] $instance]} {
            fail $name "$kind $instance: the name must begin with [dict get $letters $kind]"
        }
        if {$kind eq "code" && $count > 1} {
            fail $name "code block $instance cannot be an array"
        }
        set spice_key [string tolower [base_name $spice_name]]
        if {[dict exists $spice_names $spice_key]} {
            set other [dict get $spice_names $spice_key]
            if {$other eq $instance} {
                fail $name "instance $instance is described twice"
            }
            fail $name "instances $other and $instance would share one netlist name, since SPICE ignores case"
        }
        dict set spice_names $spice_key $instance

        set pins {}
        set given {}
        foreach {key value} [lrange $spec 1 end] {
            if {[dict exists $pin_map $key]} {
                if {[dict exists $pins $key]} {
                    fail $name "$instance: pin $key is given twice"
                }
                dict set pins $key $value
            } elseif {$key in $required || [dict exists $params $key]} {
                if {[dict exists $given $key]} {
                    fail $name "$instance: parameter $key is given twice"
                }
                dict set given $key $value
            } else {
                set pin_names [dict keys $pin_map]
                set param_names [concat $required [dict keys $params]]
                fail $name "$instance ($kind) has no pin or parameter '$key'; its pins are [list_or_none $pin_names] and its parameters [list_or_none $param_names]"
            }
        }
        foreach pin [dict keys $pin_map] {
            if {![dict exists $pins $pin]} {
                fail $name "$instance: pin $pin has no net; every pin must be given one"
            }
        }
        foreach param $required {
            if {![dict exists $given $param]} {
                fail $name "$instance: parameter $param is missing"
            }
        }
        set params [dict merge $params $given]
        check_params $name $instance $kind $params

        # connections per bit
        dict for {pin net} $pins {
            set pin_width [llength [bits $name [dict get $pin_map $pin] "pin"]]
            set net_bits [bits $name $net "net"]
            set width [llength $net_bits]
            if {$width == $pin_width * $count} {
                set repeat 1
            } elseif {$width == $pin_width} {
                set repeat $count
            } else {
                fail $name "$instance: pin $pin is $pin_width wide on [plural $count instance], so its net must be $pin_width or [expr {$pin_width * $count}] wide, and $net is $width"
            }
            foreach bit $net_bits {
                dict incr uses $bit $repeat
                dict lappend users $bit $instance.$pin
            }
        }
        lappend instances [list $instance $kind $count $symbol $pins $params]
    }
    if {![llength $instances]} {
        fail $name "no instances"
    }

    # nets and ports
    set spellings {}
    foreach bit [lsort -unique [concat [dict keys $uses] [dict keys $port_bits]]] {
        set key [string tolower $bit]
        if {[dict exists $spellings $key]} {
            fail $name "nets [dict get $spellings $key] and $bit differ only in case, and SPICE would join them"
        }
        dict set spellings $key $bit
    }
    foreach bit [dict keys $port_bits] {
        if {![dict exists $uses $bit]} {
            fail $name "port $bit is not connected to any instance"
        }
    }
    dict for {bit connections} $uses {
        if {$connections == 1 && ![dict exists $port_bits $bit]} {
            fail $name "net $bit reaches only [dict get $users $bit]; a net needs a second pin, or a place in the ports list if it leaves the cell"
        }
    }
    return [dict create ports $ports instances $instances source [dict get $description source]]
}

proc nr::schematic::list_or_none {names} {
    if {![llength $names]} {
        return "none"
    }
    return [join $names {, }]
}

proc nr::schematic::plural {count word} {
    if {$count == 1} {
        return "1 $word"
    }
    return "$count ${word}s"
}

proc nr::schematic::check_params {cell instance kind params} {
    dict for {key value} $params {
        switch -- $key {
            w - l {
                if {![string is double -strict $value] || $value <= 0} {
                    fail $cell "$instance: $key is '$value', not a positive number of um"
                }
            }
            ng {
                if {![string is integer -strict $value] || $value < 1} {
                    fail $cell "$instance: ng is '$value', not a whole number of fingers"
                }
            }
            b {
                if {![string is integer -strict $value] || $value < 0} {
                    fail $cell "$instance: b is '$value', not a whole number of bends"
                }
            }
            value - text {
                check_text $cell $instance $value
            }
            body {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*!?$} $value]} {
                    fail $cell "$instance: body is '$value', not a net name"
                }
            }
        }
    }
}

# xschem evaluates a value that begins with tcleval( as Tcl, and replaces
# @word with the attribute of that name, so both are refused.
proc nr::schematic::check_text {cell instance text} {
    if {[string trim $text] eq ""} {
        fail $cell "$instance: the text is empty"
    }
    if {[string match "tcleval(*" [string trim $text \n]]} {
        fail $cell "$instance: text beginning with tcleval( would be run as Tcl by xschem"
    }
    foreach token [regexp -all -inline {@[^\s;@%\\]+} $text] {
        if {[regexp {^@[A-Za-z_][A-Za-z0-9_]*$} $token]} {
            fail $cell "$instance: xschem would replace $token with an attribute; only @device\[parameter\] references pass unchanged"
        }
    }
}

# Attributes

# Quoting for xschem: a value in double quotes with its backslashes and
# quotes escaped, then the whole attribute string with its backslashes and
# braces escaped for the file.
proc nr::schematic::quote {value} {
    return "\"[string map {\\ \\\\ \" \\\"} $value]\""
}

proc nr::schematic::braced {text} {
    return "\{[string map {\\ \\\\ \{ \\\{ \} \\\}} $text]\}"
}

proc nr::schematic::attributes {kind name params} {
    switch -- $kind {
        nmos - pmos {
            set w [figure [dict get $params w]]u
            set l [figure [dict get $params l]]u
            return "name=$name w=$w l=$l ng=[dict get $params ng] m=1 model=sg13_lv_$kind spiceprefix=X"
        }
        cmim {
            set w [figure [dict get $params w]]e-6
            set l [figure [dict get $params l]]e-6
            return "name=$name model=cap_cmim w=$w l=$l m=1 spiceprefix=X"
        }
        rppd {
            set w [figure [dict get $params w]]e-6
            set l [figure [dict get $params l]]e-6
            return "name=$name w=$w l=$l b=[dict get $params b] m=1 model=rppd body=[dict get $params body] spiceprefix=X"
        }
        vsource - isource {
            return "name=$name value=[quote [dict get $params value]]"
        }
        capacitor - resistor {
            return "name=$name m=1 value=[quote [dict get $params value]]"
        }
        code {
            return "name=$name only_toplevel=true value=[quote [string trim [dict get $params text] \n]]"
        }
        default {
            return "name=X$name"
        }
    }
}

# Placement
#
# Every instance keeps rotation 0 and no flip, so a pin sits at the
# instance origin plus its symbol coordinates. A pin's label runs away from
# the nearest edge of the symbol's drawing: left, right, up or down.

proc nr::schematic::pin_side {box x y} {
    lassign $box xmin ymin xmax ymax
    set side top
    set best [expr {$y - $ymin}]
    foreach {name distance} [list bottom [expr {$ymax - $y}] left [expr {$x - $xmin}] right [expr {$xmax - $x}]] {
        if {$distance < $best} {
            set side $name
            set best $distance
        }
    }
    return $side
}

# lab_pin rotation and flip for each side
proc nr::schematic::label_transform {side} {
    return [dict get {left {0 0} right {0 1} top {1 0} bottom {3 0}} $side]
}

proc nr::schematic::label_length {text} {
    variable label_char
    return [expr {[string length $text] * $label_char + 10}]
}

# Extent of an instance at the origin with its labels: {xmin ymin xmax ymax}
proc nr::schematic::extent {kind symbol pins} {
    lassign [dict get $symbol box] xmin ymin xmax ymax

    # room for the symbol's own texts: names, sizes and models
    set xmax [expr {$xmax + 110}]
    set ymin [expr {$ymin - 20}]
    set ymax [expr {$ymax + 20}]
    set box [dict get $symbol box]
    dict for {pin net} $pins {
        lassign [dict get $symbol pins [symbol_pin $kind $pin]] x y
        set length [label_length $net]
        switch -- [pin_side $box $x $y] {
            left {set xmin [expr {min($xmin, $x - $length)}]}
            right {set xmax [expr {max($xmax, $x + $length)}]}
            top {set ymin [expr {min($ymin, $y - $length)}]}
            bottom {set ymax [expr {max($ymax, $y + $length)}]}
        }
    }
    return [list $xmin $ymin $xmax $ymax]
}

proc nr::schematic::symbol_pin {kind pin} {
    variable kinds
    if {[dict exists $kinds $kind]} {
        return [dict get $kinds $kind pins $pin]
    }
    return $pin
}

proc nr::schematic::symbol_reference {kind} {
    variable kinds
    if {[dict exists $kinds $kind]} {
        return [dict get $kinds $kind symbol]
    }
    return $kind.sym
}

proc nr::schematic::snap {value step} {
    return [expr {int(ceil($value / double($step))) * $step}]
}

proc nr::schematic::header {source} {
    variable version
    return "v {$version\n* generated by xschem/draw.tcl from $source, do not edit\n}\nG {}"
}

# Schematic text of a checked description
proc nr::schematic::schematic_text {name checked} {
    variable gap
    variable port_pitch
    variable code_line
    set ports [dict get $checked ports]
    set devices {}
    set blocks {}
    foreach instance [dict get $checked instances] {
        if {[lindex $instance 1] eq "code"} {
            lappend blocks $instance
        } else {
            lappend devices $instance
        }
    }

    # grid pitch from the largest device with its labels
    set left 0
    set top 0
    set right 0
    set bottom 0
    foreach instance $devices {
        lassign $instance instance_name kind count symbol pins
        lassign [extent $kind $symbol $pins] xmin ymin xmax ymax
        set left [expr {min($left, $xmin)}]
        set top [expr {min($top, $ymin)}]
        set right [expr {max($right, $xmax)}]
        set bottom [expr {max($bottom, $ymax)}]
    }
    set pitch_x [snap [expr {$right - $left + $gap}] 10]
    set pitch_y [snap [expr {$bottom - $top + $gap}] 10]
    set columns [expr {max(1, int(ceil(sqrt([llength $devices]))))}]
    set rows [expr {int(ceil([llength $devices] / double($columns)))}]

    set lines [list [header [dict get $checked source]] "K {}" "V {}" "S {}" "E {}"]

    # title
    set input_length 0
    foreach port $ports {
        if {[lindex $port 1] eq "in"} {
            set input_length [expr {max($input_length, [label_length [lindex $port 0]])}]
        }
    }
    set inputs_x [snap [expr {$left - $gap}] 10]
    set outputs_x [snap [expr {($columns - 1) * $pitch_x + $right + $gap}] 10]
    set title_x [number [expr {$inputs_x - $input_length}]]
    set title_y [snap [expr {$top - 80}] 10]
    lappend lines "T {generated by xschem/draw.tcl from [dict get $checked source], do not edit} $title_x $title_y 0 0 0.3 0.3 {}"

    # ports in the order of the ports list
    set row(in) 0
    set row(out) 0
    set index 0
    foreach port $ports {
        lassign $port port_name direction
        incr index
        if {$direction eq "in"} {
            set x $inputs_x
            set y [expr {$top + $row(in) * $port_pitch}]
            incr row(in)
            set symbol devices/ipin.sym
        } else {
            set x $outputs_x
            set y [expr {$top + $row(out) * $port_pitch}]
            incr row(out)
            set symbol [dict get {out devices/opin.sym inout devices/iopin.sym} $direction]
        }
        lappend lines "C {$symbol} [number $x] [number [snap $y 10]] 0 0 [braced "name=p$index lab=$port_name"]"
    }

    # devices on the grid, each pin with its label
    set label 0
    set position 0
    foreach instance $devices {
        lassign $instance instance_name kind count symbol pins params
        set x0 [expr {($position % $columns) * $pitch_x}]
        set y0 [expr {($position / $columns) * $pitch_y}]
        incr position
        lappend lines "C {[symbol_reference $kind]} [number $x0] [number $y0] 0 0 [braced [attributes $kind $instance_name $params]]"
        dict for {pin net} $pins {
            lassign [dict get $symbol pins [symbol_pin $kind $pin]] x y
            lassign [label_transform [pin_side [dict get $symbol box] $x $y]] rotation flip
            incr label
            lappend lines "C {devices/lab_pin.sym} [number [expr {$x0 + $x}]] [number [expr {$y0 + $y}]] $rotation $flip [braced "name=l$label sig_type=std_logic lab=$net"]"
        }
    }

    # code blocks under the grid, one below the other
    set y [snap [expr {($rows - 1) * $pitch_y + $bottom + $gap + 40}] 10]
    foreach instance $blocks {
        lassign $instance instance_name kind count symbol pins params
        lappend lines "C {[symbol_reference $kind]} 0 $y 0 0 [braced [attributes $kind $instance_name $params]]"
        set count [llength [split [string trim [dict get $params text] \n] \n]]
        set y [snap [expr {$y + $count * $code_line + $gap + 40}] 10]
    }
    return [join $lines \n]\n
}

# Symbol text of a described cell: inputs on the left, outputs and inouts on
# the right, pins in the file in the order of the ports list, which is the
# order xschem gives the .subckt line.
proc nr::schematic::symbol_text {name} {
    variable cells
    variable pin_pitch
    variable symbol_char
    set ports [dict get $cells $name ports]
    set source [dict get $cells $name source]

    set left {}
    set right {}
    foreach {port direction} $ports {
        if {$direction eq "in"} {
            lappend left $port
        } else {
            lappend right $port
        }
    }
    set rows [expr {max(1, [llength $left], [llength $right])}]
    set longest_left 0
    set longest_right 0
    foreach port $left {
        set longest_left [expr {max($longest_left, [string length $port])}]
    }
    foreach port $right {
        set longest_right [expr {max($longest_right, [string length $port])}]
    }
    set names_width [expr {($longest_left + $longest_right) * $symbol_char + 40}]
    set title_width [expr {[string length $name] * 9 + 20}]
    set half [expr {max(40, [snap [expr {max($names_width, $title_width) / 2.0}] 10])}]
    set first [expr {-($rows - 1) * $pin_pitch / 2}]
    set box_top [expr {$first - $pin_pitch}]
    set box_bottom [expr {$first + ($rows - 1) * $pin_pitch + $pin_pitch}]
    set pin_x [expr {$half + 20}]

    set lines [list [header $source]]
    lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend lines "V {}" "S {}" "E {}"
    lappend lines "L 4 -$half $box_top $half $box_top {}"
    lappend lines "L 4 $half $box_top $half $box_bottom {}"
    lappend lines "L 4 $half $box_bottom -$half $box_bottom {}"
    lappend lines "L 4 -$half $box_bottom -$half $box_top {}"

    foreach {port direction} $ports {
        set wire [expr {[string first \[ $port] >= 0 ? "bus=true" : ""}]
        set index [lsearch -exact $left $port]
        if {$index >= 0} {
            set y [expr {$first + $index * $pin_pitch}]
            lappend lines "L 4 -$pin_x $y -$half $y {$wire}"
            lappend lines "B 5 [pin_box -$pin_x $y] {name=$port dir=in}"
            lappend lines "T {$port} [expr {-$half + 5}] $y 0 0 0.2 0.2 {vcenter=true}"
        } else {
            set y [expr {$first + [lsearch -exact $right $port] * $pin_pitch}]
            lappend lines "L 4 $half $y $pin_x $y {$wire}"
            lappend lines "B 5 [pin_box $pin_x $y] {name=$port dir=$direction}"
            lappend lines "T {$port} [expr {$half - 5}] $y 0 1 0.2 0.2 {vcenter=true}"
        }
    }
    lappend lines "T {@symname} 0 [expr {$box_bottom + 5}] 0 0 0.3 0.3 {hcenter=true}"
    lappend lines "T {@name} -$half [expr {$box_top - 20}] 0 0 0.2 0.2 {}"
    return [join $lines \n]\n
}

proc nr::schematic::pin_box {x y} {
    return [join [list [number [expr {$x - 2.5}]] [number [expr {$y - 2.5}]] \
        [number [expr {$x + 2.5}]] [number [expr {$y + 2.5}]]]]
}

# Writing

# Checks the description and writes FOLDER/NAME.sch, and FOLDER/NAME.sym for
# a cell that is not a testbench. Nothing is written when a check fails.
proc nr::schematic::render {name} {
    set checked [check $name]
    set files [dict create $name.sch [schematic_text $name $checked]]
    if {![is_bench $name]} {
        dict set files $name.sym [symbol_text $name]
    }
    return $files
}

proc nr::schematic::write {name folder} {
    return [save $folder [render $name]]
}

proc nr::schematic::save {folder files} {
    file mkdir $folder
    set written {}
    dict for {file text} $files {
        set handle [open [file join $folder $file] w]
        puts -nonewline $handle $text
        close $handle
        lappend written [file join $folder $file]
    }
    return $written
}

# The sizing's Icontrol of 10 MHz in ngspice's notation, to 0.01 uA
proc nr::schematic::icontrol {} {
    set value [dict get [sizes] bias icontrol]
    if {![string is double -strict $value] || $value <= 0} {
        error "the sizing's Icontrol '$value' is not a positive number"
    }
    return [format %.2fu [expr {$value * 1e6}]]
}

# Sizes of the clock, as the sizing run writes them
proc nr::schematic::sizes {} {
    variable root
    set path [file join $root build sizing sizes.tcl]
    if {![file exists $path]} {
        error "no sizing at $path: run make sizing first"
    }
    return [source $path]
}
