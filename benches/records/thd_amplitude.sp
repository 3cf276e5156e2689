tubular-tap thd against data amplitude at full weight, both ranges
.include ../../design/tubular_tap.spice
.include ../fixture.spice
.option method=gear reltol=1e-4

.param high=0 amplitude=0.125
vsupply vdd 0 {vdd}
vrange range_drive 0 {high*vdd}
vsettle settle_drive 0 0

vyps yps 0 sin({vdd-0.3} {amplitude} 100meg)
vyns yns 0 sin({vdd-0.3} {-amplitude} 100meg)
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}

.control
set wr_singlescale
set wr_vecnames

* a quarter to the whole of each range's full scale
foreach percent 25 50 75 100
  alterparam high = 0
  let amplitude = 0.125*$percent/100
  alterparam amplitude = $&amplitude
  reset
  tran 10p 100n
  let out = v(outp) - v(outn)
  wrdata thd_low_{$percent}.txt out

  alterparam high = 1
  let amplitude = 0.25*$percent/100
  alterparam amplitude = $&amplitude
  reset
  tran 10p 100n
  let out = v(outp) - v(outn)
  wrdata thd_high_{$percent}.txt out
end
.endc
.end
