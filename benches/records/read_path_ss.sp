read path timing and energy at ss
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.option method=gear reltol=1e-4
.include read_path.inc
.end
