tubular-tap low-frequency corner of the data path, both ranges
.include ../design/tubular_tap.spice
.include fixture.spice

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

* gate dc against vbg
op
let offset_p = (v(x1.xcore.gp) - v(x1.vbg))*1e3
let offset_n = (v(x1.xcore.gn) - v(x1.vbg))*1e3
echo "gate_offset_mv = $&offset_p"
echo "gate_offset_mv = $&offset_n"
let tail_v = v(x1.tail)
echo "tail_vds_v = $&tail_v"

ac dec 10 1m 1g
let mag = mag(v(outp) - v(outn))
wrdata lf_low.txt mag

alterparam high = 1
reset
ac dec 10 1m 1g
let mag = mag(v(outp) - v(outn))
wrdata lf_high.txt mag
.endc
.end
