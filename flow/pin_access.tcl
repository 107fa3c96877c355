# ==============================================================================
# pin_access.tcl    One access point per cell pin
# ==============================================================================

# The global route step calls pin_access with the router's own minimum of
# three access points per cell pin. With one point, every detailed routing
# iteration takes about a third of the time, so the step's call is wrapped.
rename pin_access flow_pin_access

proc pin_access {args} {
    flow_pin_access -min_access_points 1 {*}$args
}
