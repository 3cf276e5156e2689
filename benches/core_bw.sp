gilbert core alone, bandwidth of each range with ideal neighbours
.option method=gear reltol=1e-4

.param high=0
vdd vdd 0 {vdd}
vbg vbg 0 0.8
vgc vgc 0 {vdd-0.3}
itail tail 0 1.5m

* loads as the load block at tt, output common mode near vdd - 0.3 v
rlp vdd outp 552
rln vdd outn 552
iblp vdd outp 0.2m
ibln vdd outn 0.2m
clp outp 0 100f
cln outn 0 100f

* inputs through 50 ohm a side
vyps yps 0 dc {vdd-0.3} ac 0.5
vyns yns 0 dc {vdd-0.3} ac 0.5 180
ryp yps vyp 50
ryn yns vyn 50
vxps vxp 0 {vdd-0.1+0.075}
vxns vxn 0 {vdd-0.1-0.075}
vrange range 0 {high*vdd}
vsettle settle 0 0

xdut vyp vyn vxp vxn outp outn tail vgc vbg range settle vdd 0 gilbert_core

.control
foreach level 0 1
  alterparam high = $level
  reset
  ac dec 40 1meg 20g
  let g = mag(v(outp,outn))
  meas ac g100 find g at=100meg
  let g3 = g100/sqrt(2)
  meas ac f3db when g=g3 fall=last
  let bw = f3db/1e9
  echo "bw_ghz = $&bw"
end
.endc
.end
