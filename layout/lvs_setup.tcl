# Netgen setup for integrator 1: the kit's setup plus the dummy ring

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

# drop the dummy units, which have no schematic counterpart
if {[lsearch [cells list -all -circuit1] dummycap] >= 0} {
    ignore class "-circuit1 dummycap"
}
