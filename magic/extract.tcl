# Flindra parasitic extraction: Magic 8.3 with the kit's magicrc, run by flindra/pex.py.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc MODE.tcl
#
# MODE.tcl (probe.tcl, final.tcl: written by pex.py into the run folder, the working directory) sets
#   flindra_gds     GDS file, already flattened in KLayout (one top cell, no instances:
#                   extresist crashed on Magic's own flatten)
#   flindra_top     its top cell
#   flindra_out     the netlist to write (ngspice format, devices, R and C)
#   flindra_mode    "probe": devices only, bodies as drawn (pex.py reads where the bodies end);
#                   "final": name the bodies pex.py asks for, then devices with R and C
#   flindra_pins    the cell's signal and supply pins (Y A VDD VSS): their labels become ports
#                   (a Metal1 text label is a plain label in Magic, only a pin shape is a port)
#   flindra_bodies  list of {name type supply x y}: one point (um) in the gate of each MOS,
#                   with the body net the tapped column gives it, e.g. {VPB nwell VDD 1.2 2.6}
# and then sources this file.
#
# Body nets. A Flindra slice has no taps of its own; the column's tap slices tie the NWell to VDD
# and the substrate to VSS. Extracted alone, the cell's NWell would be a floating node and the
# substrate an unnamed one. So each MOS body is named here: the node under the body point gets
# the port label VPB (nwell) or VNB (pwell/substrate), and the bench ties VPB to VDD and VNB to
# VSS, as the taps do. pex.py asks for this only where the probe run found the bodies untied (a
# cell with its own taps keeps them on VDD/VSS: Magic's getnode cannot see a substrate tie that
# is not in the same pwell island, so the probe decides). A body on a wrong net is an error.
#
# Output protocol (pex.py reads these, not Magic's exit code):
#   FLINDRA-BODY <name> <type> <x> <y> <labelled|named|tied-to-SUPPLY>
#   FLINDRA-FEEDBACK-COUNT <n>       then Magic's own "Feedback #i: <text>" lines
#   FLINDRA-MAGIC-MISS <text>        a fault of the layout (a pin label missing or on another
#                                    label, a body on a wrong net); no netlist is to be trusted
#   FLINDRA-MAGIC-ERROR <text>       fatal; no netlist is to be trusted
#   FLINDRA-MAGIC-DONE <netlist>     last line of a good run

proc flindra_fail {msg} {
    puts stdout "FLINDRA-MAGIC-ERROR $msg"
    flush stdout
    quit -noprompt
}

proc flindra_miss {msg} {
    puts stdout "FLINDRA-MAGIC-MISS $msg"
    flush stdout
    quit -noprompt
}

proc flindra_at {x y} {
    # a one-grid box at the point (um)
    box ${x}um ${y}um [expr {$x + 0.005}]um [expr {$y + 0.005}]um
}

proc flindra_is_port {name} {
    set last [port last]
    for {set i [port first]} {$i >= 0 && $i <= $last} {set i [port $i next]} {
        if {[port $i name] eq $name} { return 1 }
    }
    return 0
}

proc flindra_make_port {name type x y} {
    # the label $name under the box becomes a port (if it is not one already)
    if {[flindra_is_port $name]} { return }
    select clear
    select area label
    set labels [lindex [what -list] 1]
    if {[llength $labels] != 1} {
        flindra_fail "expected one label $name at ($x, $y), found: $labels"
    }
    port make
    if {![flindra_is_port $name]} { flindra_fail "could not make $name a port" }
}

proc flindra_pin_ports {pins} {
    foreach name $pins {
        if {[flindra_is_port $name]} { continue }
        if {[catch {findlabel $name} msg] || [llength [box values]] != 4} {
            flindra_miss "no label $name in the cell: label each pin on Metal1"
        }
        select clear
        select area label
        set labels [lindex [what -list] 1]
        set names {}
        foreach l $labels { lappend names [lindex $l 0] }
        if {[lsearch -exact $names $name] < 0} {
            flindra_miss "no label $name in the cell: label each pin on Metal1"
        }
        if {[llength $labels] != 1} {
            flindra_miss "label $name stands on other labels ($names): give each pin label a spot of its own"
        }
        port make
        if {![flindra_is_port $name]} { flindra_fail "could not make $name a port" }
        puts stdout "FLINDRA-PIN $name"
    }
    select clear
}

proc flindra_name_bodies {bodies} {
    foreach req $bodies {
        if {[llength $req] != 5} { flindra_fail "bad body request: $req" }
        lassign $req name type supply x y
        flindra_at $x $y
        select clear
        select area $type
        if {[llength [lindex [what -list] 0]] == 0} {
            flindra_fail "no $type under the body point ($x, $y) of $name"
        }
        set node [getnode]
        if {$node eq $name} {
            # labelled already (by an earlier point on the same well, or by the layout)
            if {![flindra_is_port $name]} {
                findlabel $name
                flindra_make_port $name $type $x $y
            }
            puts stdout "FLINDRA-BODY $name $type $x $y named"
        } elseif {$node eq $supply} {
            puts stdout "FLINDRA-BODY $name $type $x $y tied-to-$supply"
        } elseif {[string index $node end] eq "#"} {
            # an unnamed node: Magic's generated names end in '#'
            flindra_at $x $y
            label $name c $type
            flindra_make_port $name $type $x $y
            puts stdout "FLINDRA-BODY $name $type $x $y labelled"
        } else {
            flindra_miss "the $type under the gate at ($x, $y) um is net '$node', not $name or $supply: a body belongs to its well, tied by the column's taps"
        }
    }
    select clear
}

proc flindra_extract {} {
    global flindra_gds flindra_top flindra_out flindra_mode flindra_pins flindra_bodies flindra_style
    foreach v {flindra_gds flindra_top flindra_out flindra_mode flindra_pins flindra_bodies} {
        if {![info exists $v]} { flindra_fail "run script did not set $v" }
    }
    if {![file readable $flindra_gds]} { flindra_fail "cannot read $flindra_gds" }

    # a fixed seed (the kit magicrc seeds at random) for repeatable output
    random seed 1
    gds read $flindra_gds
    if {[lsearch -exact [cellname list allcells] $flindra_top] < 0} {
        flindra_fail "top cell $flindra_top is not in $flindra_gds"
    }
    load $flindra_top
    set kids [cellname list children $flindra_top]
    if {[llength $kids] > 0} {
        flindra_fail "$flindra_top has subcells ($kids): flatten it in KLayout first"
    }
    select top cell

    flindra_pin_ports $flindra_pins
    if {$flindra_mode eq "probe"} {
        extract style ngspice()
        extract all
        ext2spice lvs
        ext2spice format ngspice
        ext2spice -o $flindra_out
        if {![file exists $flindra_out]} { flindra_fail "ext2spice wrote no $flindra_out" }
        puts stdout "FLINDRA-MAGIC-DONE $flindra_out"
        return
    }
    if {$flindra_mode ne "final"} { flindra_fail "unknown mode $flindra_mode" }
    flindra_name_bodies $flindra_bodies

    if {![info exists flindra_style]} { flindra_fail "run script did not set flindra_style" }
    extract style $flindra_style
    extract do resistance
    extract all
    set nfb [feedback count]
    puts stdout "FLINDRA-FEEDBACK-COUNT $nfb"
    for {set i 1} {$i <= $nfb} {incr i} {
        # prints "Feedback #i: <text>"; pex.py reads those lines
        feedback find $i
    }

    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all

    ext2spice lvs
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $flindra_out
    if {![file exists $flindra_out]} { flindra_fail "ext2spice wrote no $flindra_out" }
    puts stdout "FLINDRA-MAGIC-DONE $flindra_out"
}

if {[catch {flindra_extract} err]} {
    flindra_fail "Tcl error: $err"
}
flush stdout
quit -noprompt
