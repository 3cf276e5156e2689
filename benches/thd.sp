tubular-tap thd at full-scale data and full weight, both ranges
.include ../design/tubular_tap.spice
.include fixture.spice
.option method=gear reltol=1e-4

.param high=0 amplitude=0.125
vsupply vdd 0 {vdd}
venable enable_drive vdd 0
vrange range_drive 0 {high*vdd}
vsettle settle_drive 0 0

vyps yps 0 sin({vdd-0.3} {amplitude} 100meg)
vyns yns 0 sin({vdd-0.3} {-amplitude} 100meg)
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}

.control
set wr_singlescale
set wr_vecnames
tran 20p 100n
let out = v(outp) - v(outn)
wrdata thd_low.txt out

alterparam high = 1
alterparam amplitude = 0.25
reset
tran 20p 100n
let out = v(outp) - v(outn)
wrdata thd_high.txt out
.endc
.end
