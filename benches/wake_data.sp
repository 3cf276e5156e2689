tubular-tap waking from power-down with full-scale data running: output amplitude against its settled value
.param amplitude=0.125
.include wake.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(enable) v(settle) v(outp) v(outn)
tran 1n 4.4u
let enable = v(enable)/v(vdd)
let settle = v(settle)/v(vdd)
let out = v(outp) - v(outn)
wrdata wake_data.txt enable settle out
.endc
.end
