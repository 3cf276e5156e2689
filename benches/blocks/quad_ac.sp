tubular-tap quad decomposition at nine weights and 100 MHz: gm of each quad device, data transconductance to shorted outputs, output impedance
.include ../../design/tubular_tap.spice
.include ../fixture.spice
.option method=gear reltol=1e-4

.param wx=0
vsupply vdd 0 {vdd}
venable enable_drive vdd 0
vrange range_drive 0 0
vsettle settle_drive 0 0
vyps yps 0 dc {vdd-0.3} ac 0.5
vyns yns 0 dc {vdd-0.3} ac 0.5 180
vxps xps 0 {vdd-0.1+wx}
vxns xns 0 {vdd-0.1-wx}

* ac short of each output through a 1 f capacitor, its current read in a 0 v source
.param short=0
vshp outp shp 0
vshn outn shn 0
cshp shp 0 {short*1+1e-18}
cshn shn 0 {short*1+1e-18}
* differential ac test current for the output impedance
.param zt=0
itp 0 outp dc 0 ac {zt*0.5}
itn 0 outn dc 0 ac {-zt*0.5}

.control
foreach w -0.075 -0.05625 -0.0375 -0.01875 0 0.01875 0.0375 0.05625 0.075
  alterparam wx = $w
  alterparam short = 1
  alterparam zt = 0
  reset
  op
  let g3 = @n.x1.xcore.xm3.nsg13_lv_nmos[gm]*1e3
  let g4 = @n.x1.xcore.xm4.nsg13_lv_nmos[gm]*1e3
  let g5 = @n.x1.xcore.xm5.nsg13_lv_nmos[gm]*1e3
  let g6 = @n.x1.xcore.xm6.nsg13_lv_nmos[gm]*1e3
  let g1 = @n.x1.xcore.xm1.nsg13_lv_nmos[gm]*1e3
  let vq = v(x1.xcore.qp)
  let vt = v(x1.tail)
  let vo = (v(outp)+v(outn))/2
  echo "w=$w gm_ms: m3 $&g3 m4 $&g4 m5 $&g5 m6 $&g6 m1 $&g1 vq $&vq vtail $&vt vout $&vo"
  ac lin 1 100meg 100meg
  let gm_data = mag(i(vshp) - i(vshn))*1e3
  echo "w=$w gm_data_ms $&gm_data"
  alterparam short = 0
  alterparam zt = 1
  reset
  ac lin 1 100meg 100meg
  let zout = mag(v(outp) - v(outn))
  echo "w=$w zout_ohm $&zout"
end
.endc
.end
