tubular-tap whole circuit doing its job in both ranges
.include ../design/tubular_tap.spice
.include fixture.spice
.option method=gear reltol=1e-4

* power-up
vsupply vdd 0 pwl(0 0 1u {vdd})

* data, amplitude doubled at the range change
vycm ycm 0 pwl(0 0 1u {vdd-0.3})
vyp_low yp_low ycm sin(0 0.125 100meg)
vyp_high yps yp_low sin(0 0.125 100meg 3.6u)
vyn_low yn_low ycm sin(0 -0.125 100meg)
vyn_high yns yn_low sin(0 -0.125 100meg 3.6u)

* weight -fs, 0, +fs in each range
vxcm xcm 0 pwl(0 0 1u {vdd-0.1})
vxp xps xcm pwl(0 -0.075 3.3u -0.075 3.301u 0 3.36u 0 3.361u 0.075 3.45u 0.075 3.451u -0.075 5.8u -0.075 5.801u 0 5.86u 0 5.861u 0.075)
vxn xns xcm pwl(0 0.075 3.3u 0.075 3.301u 0 3.36u 0 3.361u -0.075 3.45u -0.075 3.451u 0.075 5.8u 0.075 5.801u 0 5.86u 0 5.861u -0.075)

* settle at power-up and around the range change
vrange range_drive 0 pwl(0 0 3.6u 0 3.6001u {vdd})
vsettle settle_drive 0 pwl(0 0 1u {vdd} 3.2u {vdd} 3.2001u 0 3.45u 0 3.4501u {vdd} 5.7u {vdd} 5.7001u 0)

.control
set wr_singlescale
set wr_vecnames
tran 50p 5.93u 3u
let vx = v(vxp) - v(vxn)
let vy = v(vyp) - v(vyn)
let out = v(outp) - v(outn)
let range = v(range) gt v(vdd)/2
let settle = v(settle) gt v(vdd)/2
wrdata tap.txt vx vy out range settle
.endc
.end
