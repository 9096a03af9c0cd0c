read path timing and energy at tt
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.option method=gear reltol=1e-4
.include read_path.inc
.end
