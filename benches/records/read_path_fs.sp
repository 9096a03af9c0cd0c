read path timing and energy at fs
.lib cornerMOSlv.lib mos_fs
.temp 125
.param vdd=1.32
.option method=gear reltol=1e-4
.include read_path.inc
.end
