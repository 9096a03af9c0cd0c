# MACRO PIN TIMING
# Figures in ns from the macro's CLK edge. All but the access time are placeholders until the
# pin-timing sweep is recorded.

# worst access, cycle bench at ss on the extracted column (README results)
set macro_access_max 2.901

# fastest RD change, placeholder until measured at ff
set macro_rd_change_min 1.00

# pin setup, placeholder until measured at ss
set macro_pin_setup 0.20

# pin hold, placeholder until measured at ff
set macro_pin_hold 0.15
