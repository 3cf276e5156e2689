tubular-tap dynamic range, output noise from .noise against full-scale output
.include ../design/tubular_tap.spice
.include fixture.spice

.param high=0
.param amplitude={0.125*(1+high)}
vsupply vdd 0 {vdd}
venable enable_drive vdd 0
vrange range_drive 0 {high*vdd}
vsettle settle_drive 0 0

vyps yps 0 dc {vdd-0.3} ac 0.5 sin({vdd-0.3} {amplitude} 100meg)
vyns yns 0 dc {vdd-0.3} ac 0.5 180 sin({vdd-0.3} {-amplitude} 100meg)
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}

* the integrated noise is kept in const, as the transient opens a plot of its own
.control
let noise_rms = vector(1)
foreach level 0 1
  alterparam high = $level
  reset
  noise v(outp,outn) vyps dec 20 1k 1g
  let const.noise_rms = onoise_total
  tran 10p 60n
  let out = v(outp) - v(outn)
  meas tran out_rms rms out from=20n to=60n
  let noise_uv = const.noise_rms*1e6
  let dr = 20*log10(out_rms/const.noise_rms)
  echo "noise_uv = $&noise_uv"
  echo "dr_db = $&dr"
end
.endc
.end
