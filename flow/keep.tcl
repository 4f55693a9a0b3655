# The delay chains and the phase drivers are the design's own cells, so no repair may remove or resize them.
set_dont_touch [get_cells u_*]
