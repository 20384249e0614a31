# GLOBAL CONNECTIONS
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# STANDARD CELL GRID
# Only the cells' M1 rails follow the rows, joined to the M5 straps by via
# stacks. The platform's second rail on M2, with its V1 array along every row,
# cost detailed routing about a seventh more CPU. Without it the flow's own IR
# report (slow corner, its default switching activity) gave a worst drop of
# 1.5 to 2.4% of the supply on VDD in the runs of doc/design_notes.rst.
define_pdn_grid -name {top} -voltage_domains {CORE} -pins {M6}
add_pdn_stripe -grid {top} -layer {M1} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M5} -width {0.12} -spacing {0.072} -pitch {5.4} -offset {0.300}
add_pdn_stripe -grid {top} -layer {M6} -width {0.288} -spacing {0.096} -pitch {5.4} -offset {0.513}
add_pdn_connect -grid {top} -layers {M1 M5}
add_pdn_connect -grid {top} -layers {M5 M6}
