# typical liberty, the routed parasitics and the bitstream's activity at bits[14:0]
read_db $::env(DECIMATOR_ODB)
read_liberty $::env(DECIMATOR_LIBERTY)
read_sdc $::env(DECIMATOR_SDC)
read_spef $::env(DECIMATOR_SPEF)
set_propagated_clock [all_clocks]
source $::env(DECIMATOR_ACTIVITY)
report_power -digits 6
