read path timing and energy at ff
.lib cornerMOSlv.lib mos_ff
.temp -40
.param vdd=1.32
.option method=gear reltol=1e-4
.include read_path.inc
.end
