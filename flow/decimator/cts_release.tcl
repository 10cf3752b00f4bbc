# clock tree synthesis rewires the banks' clock delays as sinks of the gates' trees, which a dont-touch forbids
unset_dont_touch [get_cells bank_delay_*]
