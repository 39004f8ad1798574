# The window outputs must settle within half a period of clk at the port, so at the slow
# corner the tree's latency breaks their setup. The registers that drive them and the gate
# that takes clk as data are moved to a net of their own before clock tree synthesis, and
# flow/port_stage_join.tcl puts them on the clk port afterwards. TritonCTS stops on a
# dont_touch sink (ODB-0370), so dont_touch cannot keep them out.
namespace eval port_stage {}

proc port_stage::driver {net} {
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            return $iterm
        }
    }
    return ""
}

proc port_stage::is_register {inst} {
    [$inst getMaster] isSequential
}

proc port_stage::inputs {inst} {
    lmap iterm [$inst getITerms] {expr {[$iterm isInputSignal] && [$iterm getNet] ne "NULL" ? $iterm : [continue]}}
}

set block [ord::get_db_block]
set port_net [[$block findBTerm clk] getNet]
set stage {}

# WINDOW OUTPUTS
# The registers that feed the msel0 gate stay on the tree, because their paths to msel0 are
# two-cycle (flow/constraint.sdc) and the ones into them are then a whole period long.
foreach name {trst msel0 msel1} {
    set cell [[port_stage::driver [[$block findBTerm $name] getNet]] getInst]
    lappend stage $cell
    if {[port_stage::is_register $cell]} {
        continue
    }
    foreach iterm [port_stage::inputs $cell] {
        if {[$iterm getNet] eq $port_net} {
            continue
        }
        set source [port_stage::driver [$iterm getNet]]
        if {$source eq "" || ![port_stage::is_register [$source getInst]]} {
            error "port_stage: $name is driven by [$cell getName], which is fed by neither clk nor a register"
        }
    }
}

# OFF THE CLOCK NET
set stage_net [odb::dbNet_create $block port_stage_clk]
foreach cell [lsort -unique $stage] {
    set pins [lmap iterm [$cell getITerms] {expr {[$iterm getNet] eq $port_net ? $iterm : [continue]}}]
    if {[llength $pins] != 1} {
        error "port_stage: [$cell getName] has [llength $pins] pins on clk, not 1"
    }
    set pin [lindex $pins 0]
    $pin disconnect
    $pin connect $stage_net
    puts "port_stage: [$cell getName] [[$pin getMTerm] getName] kept off the tree"
}
