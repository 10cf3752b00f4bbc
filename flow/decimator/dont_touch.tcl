# the banks' clock delays are buffers to the resizer, which would remove them
set_dont_touch [get_cells bank_delay_*]
