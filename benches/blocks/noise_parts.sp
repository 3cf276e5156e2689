tubular-tap dynamic range, output noise from .noise against full-scale output
.include ../../design/tubular_tap.spice
.include ../fixture.spice

.param high=0 amplitude=0.125
vsupply vdd 0 {vdd}
vrange range_drive 0 {high*vdd}
vsettle settle_drive 0 0

vyps yps 0 dc {vdd-0.3} ac 0.5 sin({vdd-0.3} {amplitude} 100meg)
vyns yns 0 dc {vdd-0.3} ac 0.5 180 sin({vdd-0.3} {-amplitude} 100meg)
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}

.control
noise v(outp,outn) vyps dec 20 1k 1g 1
setplot noise2
let total = onoise_total
echo "total $&total"
display
print all > noise_parts.txt
.endc
.end
