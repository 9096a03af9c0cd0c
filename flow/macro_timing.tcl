# MACRO PIN TIMING
# Figures in ns from the macro's CLK edge, each the worst of its corners.

# worst access, cycle bench at ss with the column, senses and write drivers extracted, rounded up
set macro_access_max 3.30

# fastest RD change on the extracted column. The cycle bench at ff now gives 1.186 ns; the
# earlier 1.09 ns is kept, because it is the earlier arrival.
set macro_rd_change_min 1.09

# pin setup, worst of ss at 125 C and -40 C, sf and ff, which is ff (make record-pin-timing);
# negative, because the register's clock lags CLK
set macro_pin_setup -0.074

# pin hold, worst of the same four, which is ss at 125 C (make record-pin-timing)
set macro_pin_hold 0.169
