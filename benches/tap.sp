tubular-tap whole circuit doing its job in both ranges and through a power cycle, range and settle from tap_ctrl
.include ../design/tubular_tap.spice
.include fixture.spice
.include sequencer.spice
.option method=gear reltol=1e-4

* power-up, reset released at 90 % of the supply
vsupply vdd 0 pwl(0 0 1u {vdd})
vreset reset_drive 0 pwl(0 0 0.9u 0 0.9001u {vdd})

* powered down for 0.2 us while the range moves, so the high range is measured after a power cycle;
* a short one, as the bias lines fall in nanoseconds but the gates need microseconds to discharge, and the wake
* benches start from the fully disabled state
venable enable_drive 0 pwl(0 0 1u {vdd} 3.6u {vdd} 3.6001u 0 3.8u 0 3.8001u {vdd})

* data, amplitude doubled once the range has moved
vycm ycm 0 pwl(0 0 1u {vdd-0.3})
vyp_low yp_low ycm sin(0 0.125 100meg)
vyp_high yps yp_low sin(0 0.125 100meg 3.7u)
vyn_low yn_low ycm sin(0 -0.125 100meg)
vyn_high yns yn_low sin(0 -0.125 100meg 3.7u)

* weight -fs, 0, +fs in each range
vxcm xcm 0 pwl(0 0 1u {vdd-0.1})
vxp xps xcm pwl(0 -0.075 3.35u -0.075 3.351u 0 3.41u 0 3.411u 0.075 3.5u 0.075 3.501u -0.075 6.2u -0.075 6.201u 0 6.26u 0 6.261u 0.075)
vxn xns xcm pwl(0 0.075 3.35u 0.075 3.351u 0 3.41u 0 3.411u -0.075 3.5u -0.075 3.501u 0.075 6.2u 0.075 6.201u 0 6.26u 0 6.261u -0.075)

* high range asked for after the low-range weights
vrequest request_drive 0 pwl(0 0 3.5u 0 3.5001u {vdd})

.control
set wr_singlescale
set wr_vecnames
tran 100p 6.33u 3u
let vx = v(vxp) - v(vxn)
let vy = v(vyp) - v(vyn)
let out = v(outp) - v(outn)
let range = v(range) gt v(vdd)/2
let settle = v(settle) gt v(vdd)/2
wrdata tap.txt vx vy out range settle
.endc
.end
