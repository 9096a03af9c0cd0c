read path timing and energy at sf
.lib cornerMOSlv.lib mos_sf
.temp -40
.param vdd=1.08
.option method=gear reltol=1e-4
.include read_path.inc
.end
