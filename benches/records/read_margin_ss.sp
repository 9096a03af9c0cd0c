read stack and sense trip under mismatch at ss
.lib cornerMOSlv.lib mos_ss_mismatch
.temp 125
.param vdd=1.08
.option method=gear reltol=1e-4
.include read_margin.inc
.end
