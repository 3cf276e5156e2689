* tap_ctrl and the tap on the benches' sources, supply up and reset released before enable rises at 0.3 us
.include ../design/tubular_tap.spice
.include fixture.spice
.include sequencer.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vreset reset_drive 0 pwl(0 0 50n 0 50.1n {vdd})
vrequest request_drive 0 0
venable enable_drive 0 pwl(0 0 0.3u 0 0.3001u {vdd})

* 10 mhz data in the low range, full positive weight
vycm ycm 0 {vdd-0.3}
vyps yps ycm sin(0 {amplitude} 10meg)
vyns yns ycm sin(0 {-amplitude} 10meg)
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}
