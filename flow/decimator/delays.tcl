# routed delays at the typical liberty for the gate-level simulation
read_db $::env(DECIMATOR_ODB)
read_liberty $::env(DECIMATOR_LIBERTY)
read_sdc $::env(DECIMATOR_SDC)
read_spef $::env(DECIMATOR_SPEF)
set_propagated_clock [all_clocks]
write_sdf -include_typ -digits 4 -no_timestamp -no_version $::env(DECIMATOR_SDF)
