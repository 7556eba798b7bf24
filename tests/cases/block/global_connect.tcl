# Supply pins of every cell: VDD (1.2 V), VDDH (3.3 V), VSS.  Sourced before the instances
# are made dont_touch (global_connect leaves dont_touch instances alone, ODB-0383) and by pdn.tcl.
add_global_connection -net {VDD}  -pin_pattern {^VDD$}  -power
add_global_connection -net {VDDH} -pin_pattern {^VDDH$} -power
add_global_connection -net {VSS}  -pin_pattern {^VSS$}  -ground
global_connect
