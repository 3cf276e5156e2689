tubular-tap waking from power-down with no data: gates against vbg through tap_ctrl's start-up and after the release
.param amplitude=0
.include wake.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(enable) v(settle) v(x1.vbg) v(x1.xcore.gp) v(x1.xcore.gn)
tran 1n 7u
let enable = v(enable)/v(vdd)
let settle = v(settle)/v(vdd)
let gate_p = v(x1.xcore.gp) - v(x1.vbg)
let gate_n = v(x1.xcore.gn) - v(x1.vbg)
wrdata wake_quiet.txt enable settle gate_p gate_n
.endc
.end
