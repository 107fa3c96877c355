# ==============================================================================
# pin_access.tcl    One access point per cell pin
# ==============================================================================

# The global route step calls pin_access with the router's own minimum of
# access points per pin, and every detailed routing iteration then searches
# from all of them. The step's call is wrapped so that one point per pin is
# enough.
rename pin_access flow_pin_access

proc pin_access {args} {
    flow_pin_access -min_access_points 1 {*}$args
}
