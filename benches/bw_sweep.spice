* sweep of both ranges from vy to the differential output
.param high=0
vsupply vdd 0 {vdd}
venable enable_drive vdd 0
vrange range_drive 0 {high*vdd}
vsettle settle_drive 0 0

vyps yps 0 dc {vdd-0.3} ac 0.5
vyns yns 0 dc {vdd-0.3} ac 0.5 180
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 20g
let mag = mag(v(outp) - v(outn))
wrdata bw_low.txt mag

alterparam high = 1
reset
ac dec 20 1meg 20g
let mag = mag(v(outp) - v(outn))
wrdata bw_high.txt mag
.endc
