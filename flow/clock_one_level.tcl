# one clock buffer
# The tree builder puts two buffers between CLK and every register, which
# takes 0.55 ns of the 1.4 ns clock-to-output budget at ss_n40C_1v60. Its leaf
# buffers and balancing loads are removed here, so the root buffer drives
# every register.
set block [ord::get_db_block]

proc pin_net { inst direction } {
    foreach iterm [$inst getITerms] {
        if { [$iterm getIoType] == $direction && [$iterm getSigType] == "SIGNAL" } {
            return [$iterm getNet]
        }
    }
    return "NULL"
}

proc is_clock_buffer { inst } {
    return [string match "sky130_fd_sc_hd__clkbuf_*" [[$inst getMaster] getName]]
}

set clock_net [[$block findBTerm clk] getNet]
set roots {}
foreach iterm [$clock_net getITerms] {
    if { [is_clock_buffer [$iterm getInst]] } {
        lappend roots [$iterm getInst]
    }
}
if { [llength $roots] != 1 } {
    error "clock_one_level: CLK drives [llength $roots] clock buffers, not one"
}
set root_net [pin_net [lindex $roots 0] OUTPUT]

set removed 0
foreach iterm [$root_net getITerms] {
    set inst [$iterm getInst]
    if { [$iterm getIoType] != "INPUT" || ![is_clock_buffer $inst] } {
        continue
    }
    set leaf_net [pin_net $inst OUTPUT]
    $iterm disconnect
    if { $leaf_net != "NULL" } {
        foreach sink [$leaf_net getITerms] {
            if { [$sink getInst] != $inst } {
                $sink disconnect
                $sink connect $root_net
            }
        }
    }
    odb::dbInst_destroy $inst
    if { $leaf_net != "NULL" } {
        odb::dbNet_destroy $leaf_net
    }
    incr removed
}

# balancing loads left on the root net
foreach iterm [$root_net getITerms] {
    set inst [$iterm getInst]
    if { [$iterm getIoType] == "INPUT" && [is_clock_buffer $inst] && [pin_net $inst OUTPUT] == "NULL" } {
        $iterm disconnect
        odb::dbInst_destroy $inst
        incr removed
    }
}
puts "clock_one_level: removed $removed clock buffers and loads"

# The tree's wide-spaced routing rule on a net that now reaches every
# register left the router with violations it took ten minutes to clear.
$root_net setNonDefaultRule NULL

estimate_parasitics -placement
detailed_placement
