tubular-tap reset time constant of the quasi-floating gates while settle is held
.include ../design/tubular_tap.spice
.include fixture.spice

* settle held high: each gate sees its input capacitors and the reset PMOS to
* vbg, so the gates' response to vy is a high-pass with the reset time constant
.param high=0
vsupply vdd 0 {vdd}
venable enable_drive vdd 0
vrange range_drive 0 {high*vdd}
vsettle settle_drive 0 {vdd}

vyps yps 0 dc {vdd-0.3} ac 0.5
vyns yns 0 dc {vdd-0.3} ac 0.5 180
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}

.control
* reset time constant from the -3 dB corner of the gates' differential
* response, referred to its level at 100 MHz; low range, then high range
foreach h 0 1
  alterparam high = $h
  reset
  ac dec 50 1k 1g
  let g = mag(v(x1.xcore.gp) - v(x1.xcore.gn))
  meas ac g_band find g at=100meg
  let g_corner = g_band*0.7071
  meas ac f_corner when g=g_corner
  let tau = 1e6/(2*pi*f_corner)
  echo "reset_tau_us = $&tau"
end
.endc
.end
