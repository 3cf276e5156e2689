tubular-tap dynamic range, output noise from .noise against full-scale output
.include ../design/tubular_tap.spice
.include fixture.spice

.param high=0 amplitude=0.125
vsupply vdd 0 {vdd}
vrange range_drive 0 {high*vdd}
vsettle settle_drive 0 0

vyps yps 0 dc {vdd-0.3} ac 0.5 sin({vdd-0.3} {amplitude} 100meg)
vyns yns 0 dc {vdd-0.3} ac 0.5 180 sin({vdd-0.3} {-amplitude} 100meg)
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}

.control
let noise_rms = vector(1)
let vdsat = vector(6)

* saturation voltages at the operating point
op
let const.vdsat[0] = @n.x1.xcore.xm1.nsg13_lv_nmos[vdss]
let const.vdsat[1] = @n.x1.xcore.xm2.nsg13_lv_nmos[vdss]
let const.vdsat[2] = @n.x1.xcore.xm3.nsg13_lv_nmos[vdss]
let const.vdsat[3] = @n.x1.xcore.xm4.nsg13_lv_nmos[vdss]
let const.vdsat[4] = @n.x1.xcore.xm5.nsg13_lv_nmos[vdss]
let const.vdsat[5] = @n.x1.xcore.xm6.nsg13_lv_nmos[vdss]

* low range
noise v(outp,outn) vyps dec 20 1k 1g
setplot noise2
let const.noise_rms = onoise_total
tran 10p 60n
let out = v(outp) - v(outn)
meas tran out_rms rms out from=20n to=60n
let noise_uv = const.noise_rms*1e6
let dr = 20*log10(out_rms/const.noise_rms)
echo "noise_uv = $&noise_uv"
echo "dr_db = $&dr"

* smallest v_ds over the full-scale record, less v_dssat at the operating point
let vds_xm1 = v(x1.xcore.qp) - v(x1.tail)
meas tran vds_min_xm1 min vds_xm1 from=20n to=60n
let margin_xm1 = (vds_min_xm1 - const.vdsat[0])*1e3
echo "margin_xm1_mv = $&margin_xm1"
let vds_xm2 = v(x1.xcore.qn) - v(x1.tail)
meas tran vds_min_xm2 min vds_xm2 from=20n to=60n
let margin_xm2 = (vds_min_xm2 - const.vdsat[1])*1e3
echo "margin_xm2_mv = $&margin_xm2"
let vds_xm3 = v(outn) - v(x1.xcore.qp)
meas tran vds_min_xm3 min vds_xm3 from=20n to=60n
let margin_xm3 = (vds_min_xm3 - const.vdsat[2])*1e3
echo "margin_xm3_mv = $&margin_xm3"
let vds_xm4 = v(outp) - v(x1.xcore.qp)
meas tran vds_min_xm4 min vds_xm4 from=20n to=60n
let margin_xm4 = (vds_min_xm4 - const.vdsat[3])*1e3
echo "margin_xm4_mv = $&margin_xm4"
let vds_xm5 = v(outn) - v(x1.xcore.qn)
meas tran vds_min_xm5 min vds_xm5 from=20n to=60n
let margin_xm5 = (vds_min_xm5 - const.vdsat[4])*1e3
echo "margin_xm5_mv = $&margin_xm5"
let vds_xm6 = v(outp) - v(x1.xcore.qn)
meas tran vds_min_xm6 min vds_xm6 from=20n to=60n
let margin_xm6 = (vds_min_xm6 - const.vdsat[5])*1e3
echo "margin_xm6_mv = $&margin_xm6"
let core_margin = vector(6)
let core_margin[0] = margin_xm1
let core_margin[1] = margin_xm2
let core_margin[2] = margin_xm3
let core_margin[3] = margin_xm4
let core_margin[4] = margin_xm5
let core_margin[5] = margin_xm6
let core_margin_mv = vecmin(core_margin)
echo "core_margin_mv = $&core_margin_mv"


* high range
alterparam high = 1
alterparam amplitude = 0.25
reset
noise v(outp,outn) vyps dec 20 1k 1g
setplot noise4
let const.noise_rms = onoise_total
tran 10p 60n
let out = v(outp) - v(outn)
meas tran out_rms rms out from=20n to=60n
let noise_uv = const.noise_rms*1e6
let dr = 20*log10(out_rms/const.noise_rms)
echo "noise_uv = $&noise_uv"
echo "dr_db = $&dr"

* smallest v_ds over the full-scale record, less v_dssat at the operating point
let vds_xm1 = v(x1.xcore.qp) - v(x1.tail)
meas tran vds_min_xm1 min vds_xm1 from=20n to=60n
let margin_xm1 = (vds_min_xm1 - const.vdsat[0])*1e3
echo "margin_xm1_mv = $&margin_xm1"
let vds_xm2 = v(x1.xcore.qn) - v(x1.tail)
meas tran vds_min_xm2 min vds_xm2 from=20n to=60n
let margin_xm2 = (vds_min_xm2 - const.vdsat[1])*1e3
echo "margin_xm2_mv = $&margin_xm2"
let vds_xm3 = v(outn) - v(x1.xcore.qp)
meas tran vds_min_xm3 min vds_xm3 from=20n to=60n
let margin_xm3 = (vds_min_xm3 - const.vdsat[2])*1e3
echo "margin_xm3_mv = $&margin_xm3"
let vds_xm4 = v(outp) - v(x1.xcore.qp)
meas tran vds_min_xm4 min vds_xm4 from=20n to=60n
let margin_xm4 = (vds_min_xm4 - const.vdsat[3])*1e3
echo "margin_xm4_mv = $&margin_xm4"
let vds_xm5 = v(outn) - v(x1.xcore.qn)
meas tran vds_min_xm5 min vds_xm5 from=20n to=60n
let margin_xm5 = (vds_min_xm5 - const.vdsat[4])*1e3
echo "margin_xm5_mv = $&margin_xm5"
let vds_xm6 = v(outp) - v(x1.xcore.qn)
meas tran vds_min_xm6 min vds_xm6 from=20n to=60n
let margin_xm6 = (vds_min_xm6 - const.vdsat[5])*1e3
echo "margin_xm6_mv = $&margin_xm6"
let core_margin = vector(6)
let core_margin[0] = margin_xm1
let core_margin[1] = margin_xm2
let core_margin[2] = margin_xm3
let core_margin[3] = margin_xm4
let core_margin[4] = margin_xm5
let core_margin[5] = margin_xm6
let core_margin_mv = vecmin(core_margin)
echo "core_margin_mv = $&core_margin_mv"

.endc
.end
