tubular-tap weight linearity, low range, nine weight steps
.include ../design/tubular_tap.spice
.include fixture.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
venable enable_drive vdd 0
vrange range_drive 0 0
vsettle settle_drive 0 0

* half-scale tone
vyps yps 0 sin({vdd-0.3} 0.0625 100meg)
vyns yns 0 sin({vdd-0.3} -0.0625 100meg)

* weight staircase from -150 to +150 mv, 60 ns a step
vxcm xcm 0 {vdd-0.1}
vxps xps xcm pwl(0 -0.075 60n -0.075 61n -0.05625 120n -0.05625 121n -0.0375 180n -0.0375 181n -0.01875 240n -0.01875 241n 0 300n 0 301n 0.01875 360n 0.01875 361n 0.0375 420n 0.0375 421n 0.05625 480n 0.05625 481n 0.075)
vxns xns xcm pwl(0 0.075 60n 0.075 61n 0.05625 120n 0.05625 121n 0.0375 180n 0.0375 181n 0.01875 240n 0.01875 241n 0 300n 0 301n -0.01875 360n -0.01875 361n -0.0375 420n -0.0375 421n -0.05625 480n -0.05625 481n -0.075)

.control
set wr_singlescale
set wr_vecnames
tran 40p 540n
let vx = v(vxp) - v(vxn)
let vy = v(vyp) - v(vyn)
let out = v(outp) - v(outn)
wrdata linearity.txt vx vy out
.endc
.end
