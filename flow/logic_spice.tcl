#!/usr/bin/env tclsh
# Gate netlist of sar_logic as a SPICE subcircuit of sky130_fd_sc_hd cells.
# Usage: tclsh flow/logic_spice.tcl ?netlist.v? ?output.spice?

set source [expr {$argc > 0 ? [lindex $argv 0] : "build/logic/sar_logic.v"}]
set target [expr {$argc > 1 ? [lindex $argv 1] : "build/logic/sar_logic.spice"}]
set kit_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set rails {VPWR vddd VPB vddd VGND vss VNB vss}
set subckt_ports {clk rst_n hold_test comp_p comp_n sample comp_clk ctl_p ctl_n dout valid}

proc fail {message} {
    puts stderr "logic_spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Verilog bit reference to a SPICE net name: ctl_p[3] becomes ctl_p_3
proc net_name {reference} {
    set reference [string trim $reference]
    if {$reference eq "1'h0" || $reference eq "1'b0"} {
        return vss
    }
    if {$reference eq "1'h1" || $reference eq "1'b1"} {
        return vddd
    }
    if {[string index $reference 0] eq "\\"} {
        set reference [string range $reference 1 end]
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s*\[(\d+)\]$} $reference -> base index]} {
        return ${base}_$index
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $reference]} {
        return $reference
    }
    fail "unsupported net expression '$reference'"
}

# kit port order
set kit_ports [dict create]
foreach line [split [read_text $kit_spice] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        dict set kit_ports $cell $ports
    }
}

set verilog [read_text $source]
regsub -all {/\*.*?\*/} $verilog {} verilog
regsub -all -line {//.*$} $verilog {} verilog

if {![regexp {module\s+sar_logic\s*\(([^)]*)\)\s*;(.*)endmodule} $verilog -> header body]} {
    fail "no module sar_logic in $source"
}
set header_ports [regsub -all {\s+} $header {}]
if {$header_ports ne [join $subckt_ports ,]} {
    fail "port order $header_ports differs from the subcircuit's"
}

# port widths
set widths [dict create]
foreach {- direction range name} [regexp -all -inline {(input|output)\s+(\[\d+:\d+\])?\s*(\w+)\s*;} $body] {
    if {$range eq ""} {
        dict set widths $name 0
    } else {
        regexp {\[(\d+):(\d+)\]} $range -> high low
        if {$low != 0} {
            fail "port $name does not start at bit 0"
        }
        dict set widths $name [expr {$high + 1}]
    }
}
set port_nets {}
foreach port $subckt_ports {
    if {![dict exists $widths $port]} {
        fail "port $port is not declared"
    }
    set width [dict get $widths $port]
    if {$width == 0} {
        lappend port_nets $port
    } else {
        for {set bit 0} {$bit < $width} {incr bit} {
            lappend port_nets ${port}_$bit
        }
    }
}

# assigns merge nets, keeping the port name where there is one
set alias [dict create]
proc resolve {net} {
    global alias
    while {[dict exists $alias $net]} {
        set net [dict get $alias $net]
    }
    return $net
}
foreach {- left right} [regexp -all -inline {assign\s+([^=;]+?)\s*=\s*([^;]+?)\s*;} $body] {
    set left [resolve [net_name $left]]
    set right [resolve [net_name $right]]
    if {$left eq $right} {
        continue
    }
    set left_is_port [expr {$left in $port_nets || $left in {vddd vss}}]
    set right_is_port [expr {$right in $port_nets || $right in {vddd vss}}]
    if {$left_is_port && $right_is_port} {
        fail "assign joins two ports or rails, $left and $right"
    }
    if {$left_is_port} {
        dict set alias $right $left
    } else {
        dict set alias $left $right
    }
}

# cell instances
set lines {}
set cells 0
foreach {- cell instance pins} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(((?:[^;])*?)\)\s*;} $body] {
    if {![dict exists $kit_ports $cell]} {
        fail "cell $cell is not in the kit's SPICE library"
    }
    if {[regexp {(tap|fill|decap)} $cell]} {
        fail "physical-only cell $cell in the netlist"
    }
    set connections [dict create]
    foreach {- pin reference} [regexp -all -inline {\.(\w+)\s*\(([^)]*)\)} $pins] {
        if {[string trim $reference] ne ""} {
            dict set connections $pin [resolve [net_name $reference]]
        }
    }
    set instance [string trim $instance]
    if {[string index $instance 0] eq "\\"} {
        set instance [string range $instance 1 end]
    }
    regsub -all {[^A-Za-z0-9_]} $instance _ instance
    set nodes {}
    foreach pin [dict get $kit_ports $cell] {
        if {[dict exists $rails $pin]} {
            lappend nodes [dict get $rails $pin]
        } elseif {[dict exists $connections $pin]} {
            lappend nodes [dict get $connections $pin]
            dict unset connections $pin
        } else {
            lappend nodes open_${instance}_$pin
        }
    }
    if {[dict size $connections]} {
        fail "$instance ($cell) has pins that the kit cell lacks: [dict keys $connections]"
    }
    lappend lines "x$instance $nodes $cell"
    incr cells
}
if {$cells == 0} {
    fail "no kit cells found in $source"
}

# write the subcircuit, wrapping long lines
set handle [open $target w]
puts $handle "* Generated by flow/logic_spice.tcl from $source"
set out ".subckt sar_logic"
foreach word [concat $port_nets vddd vss] {
    if {[string length $out] + [string length $word] >= 100} {
        puts $handle $out
        set out "+"
    }
    append out " " $word
}
puts $handle $out
foreach line $lines {
    puts $handle $line
}
puts $handle ".ends sar_logic"
close $handle
puts "logic_spice: $cells cells written to $target"
