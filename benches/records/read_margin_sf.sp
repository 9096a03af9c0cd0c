read stack and sense trip under mismatch at sf
.lib cornerMOSlv.lib mos_sf_mismatch
.temp -40
.param vdd=1.08
.option method=gear reltol=1e-4
.include read_margin.inc
.end
