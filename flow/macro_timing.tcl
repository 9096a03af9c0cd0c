# MACRO PIN TIMING
# Figures in ns from the macro's CLK edge, each the worse of the ss and ff corners.

# worst access, cycle bench at ss on the extracted column (README results)
set macro_access_max 2.901

# fastest RD change, cycle bench at ff on the extracted column (make record-datasheet)
set macro_rd_change_min 1.09

# pin setup, ff (make record-pin-timing); negative, because the register's clock lags CLK
set macro_pin_setup -0.074

# pin hold, ss (make record-pin-timing)
set macro_pin_hold 0.189
