# ==============================================================================
# detail_route.tcl    Detailed routing without the third full pass
# ==============================================================================

# The router's own schedule (FlexDR's strategy, shape cost 8 and marker cost
# 32) rips up and reroutes every net in each of its first three iterations.
# The third of these is left out, and marker-driven repair starts at once.
# Columns: worker size, offset, maze iterations, DRC, marker and fixed-shape
# costs, marker decay, rip-up (1 every net, 0 nets at markers), guides.
set ::route_steps {
    {7  0  3   8   0   8 0.950 1 1}
    {7 -2  3   8   8   8 0.950 1 1}
    {7  0  8   8  32  16 0.950 0 0}
    {7 -1  8   8  32  16 0.950 0 0}
    {7 -2  8   8  32  16 0.950 0 0}
    {7 -3  8   8  32  16 0.950 0 0}
    {7 -4  8   8  32  16 0.950 0 0}
    {7 -5  8   8  32  16 0.950 0 0}
    {7 -6  8   8  32  16 0.950 0 0}
    {7  0  8  16  32  24 0.950 0 0}
    {7 -1  8  16  32  24 0.950 0 0}
    {7 -2  8  16  32  24 0.950 0 0}
    {7 -3  8  16  32  24 0.950 0 0}
    {7 -4  8  16  32  24 0.950 0 0}
    {7 -5  8  16  32  32 0.950 0 0}
    {7 -6  8  16  32  32 0.950 0 0}
    {7 -3  8   8  32  32 0.950 1 0}
    {7  0  8  32  32  32 0.950 0 0}
    {7 -1  8  32  32  32 0.950 0 0}
    {7 -2  8  32  32  80 0.950 0 0}
    {7 -3  8  32  32  80 0.950 0 0}
    {7 -4  8  32  32  80 0.950 0 0}
}

# The flow's detailed_route call is wrapped. Only the first call takes the
# schedule, because a reroute after antenna repair starts from a routed design,
# which the router's own schedule handles incrementally. Note that
# -single_step_dr and drt::step_dr are the router's interface for algorithm
# work and are left out of its help, so they must be checked after every
# OpenROAD update.
rename detailed_route flow_detailed_route

proc detailed_route {args} {
    if {[info exists ::route_scheduled]} {
        return [flow_detailed_route {*}$args]
    }
    set ::route_scheduled 1

    flow_detailed_route -single_step_dr {*}$args
    foreach step $::route_steps {
        drt::step_dr {*}$step
        if {[detailed_route_num_drvs] == 0} {
            break
        }
    }
    drt::step_end
}
