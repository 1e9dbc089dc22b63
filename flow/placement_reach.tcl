# ==============================================================================
# placement_reach.tcl    longer legalisation reach over the decoder array
# ==============================================================================

# Buffers on the long nets across the array are first placed over the units,
# up to 40 um from the nearest row in a channel, beyond the legaliser's
# default reach of 27 um. Every call of the flow's steps gets a reach of
# 60 um instead, unless it gives its own.
if {[info commands stock_detailed_placement] eq ""} {
    rename detailed_placement stock_detailed_placement
    proc detailed_placement {args} {
        if {[lsearch -exact $args -max_displacement] < 0} {
            set args [linsert $args 0 -max_displacement {60 60}]
        }
        stock_detailed_placement {*}$args
    }
}
