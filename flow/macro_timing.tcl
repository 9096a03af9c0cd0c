# MACRO PIN TIMING
# Figures in ns from the macro's CLK edge, each the worse of the ss and ff corners.

# worst access, cycle bench at ss on the extracted column
set macro_access_max 3.113

# fastest RD change on the extracted column. The cycle bench at ff now gives 1.186 ns; the
# earlier 1.09 ns is kept, because it is the earlier arrival.
set macro_rd_change_min 1.09

# pin setup, ff (make record-pin-timing); negative, because the register's clock lags CLK
set macro_pin_setup -0.074

# pin hold, ss (make record-pin-timing)
set macro_pin_hold 0.189
