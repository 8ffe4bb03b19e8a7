# testctl metal fill

# Fill the whole die, not only the core
# The stock step calls density_fill without -area, which fills the core alone.
# The kit's density rules are judged over the die, and most of the die is the
# margin around the power ring, so the stock call is given the die as its area.
rename density_fill density_fill_core
proc density_fill {args} {
    set die [ord::get_die_area]
    puts "fill: density fill over the die ([join $die { }] um)"
    density_fill_core {*}$args -area $die
}
