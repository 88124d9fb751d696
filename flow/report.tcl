# Timing and checks of the routed decoder

# load the final database at both corners
define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# print the worst setup and hold slack of each corner
foreach corner {slow fast} {
    puts "slack_${corner}_setup_ns = [sta::worst_slack -max -corner $corner]"
    puts "slack_${corner}_hold_ns = [sta::worst_slack -min -corner $corner]"
}

# count the router's markers left in the database
proc markers {category} {
    set count [llength [$category getMarkers]]
    foreach child [$category getMarkerCategories] {
        incr count [markers $child]
    }
    return $count
}
set block [ord::get_db_block]
set found 0
set count 0
foreach category [$block getMarkerCategories] {
    if {[$category getName] eq "DRC"} {
        incr found
        incr count [markers $category]
    }
}
if {$found != 1} {
    error "expected one DRC marker category from the router, found $found"
}
puts "route_markers = $count"

# count signal nets left without wires
set nets 0
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    incr nets
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted net [$net getName]"
    }
}
puts "signal_nets = $nets"
puts "unrouted_nets = $unrouted"

# count nets that break the antenna rules
puts "antenna_nets = [check_antennas]"
