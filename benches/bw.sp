tubular-tap bandwidth from vy to the differential output, both ranges
.include ../design/tubular_tap.spice
.include fixture.spice
.include bw_sweep.spice
.end
