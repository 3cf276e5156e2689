.subckt gilbert_core vyp vyn vxp vxn outp outn tail vgc vbg iref range settle vdd vss
*.PININFO vyp:I vyn:I vxp:I vxn:I outp:O outn:O tail:B vgc:I vbg:I iref:I range:I settle:I vdd:B vss:B

* vy pair
xm1 qp gp tail vss sg13_lv_nmos w=80u l=0.13u ng=40 ; 0.75 ma at 9.4 ua/um, the density of the vbg replica, low v_dssat for the 1.08 v stack
xm2 qn gn tail vss sg13_lv_nmos w=80u l=0.13u ng=40 ; as xm1

* cross-connected quad
xm3 outn vxp qp vss sg13_lv_nmos w=20u l=1.2u ng=4 ; w/l 17 trades overdrive at ss_cold against the vy pair's drain room at ss_hot, w*l 24 um2 for the weight offset
xm4 outp vxn qp vss sg13_lv_nmos w=20u l=1.2u ng=4 ; as xm3
xm5 outn vxn qn vss sg13_lv_nmos w=20u l=1.2u ng=4 ; as xm3
xm6 outp vxp qn vss sg13_lv_nmos w=20u l=1.2u ng=4 ; as xm3

* input capacitors, gate on the top plate
xca_p gp vyp cap_cmim w=6.3u l=6.3u ; c_a 60 ff, large against the gate's own capacitance so alpha is high and kt/c low
xcb_p gp plate_p cap_cmim w=6.3u l=6.3u ; c_b equal to c_a so the range doubles
xca_n gn vyn cap_cmim w=6.3u l=6.3u ; as xca_p
xcb_n gn plate_n cap_cmim w=6.3u l=6.3u ; as xcb_p

* range switches on the driven plates of c_b
xsw_yp_n vyp range_b plate_p vss sg13_lv_nmos w=2u l=0.13u ; nmos half, little use near vdd - 0.3 v
xsw_yp_p vyp range plate_p vdd sg13_lv_pmos w=24u l=0.13u ng=6 ; v_sg only 0.3 v above |v_t| at ss with vy at vdd - 0.3 v, so three times the vgc side: its r_on against c_b and the plate's wiring set the low range's bandwidth
xsw_gp_n vgc range plate_p vss sg13_lv_nmos w=2u l=0.13u ; as xsw_yp_n
xsw_gp_p vgc range_b plate_p vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; differential current returns through the other side's switch, r_on c_b pole near 10 ghz at tt
xsw_yn_n vyn range_b plate_n vss sg13_lv_nmos w=2u l=0.13u ; as xsw_yp_n
xsw_yn_p vyn range plate_n vdd sg13_lv_pmos w=24u l=0.13u ng=6 ; as xsw_yp_p
xsw_gn_n vgc range plate_n vss sg13_lv_nmos w=2u l=0.13u ; as xsw_yp_n
xsw_gn_p vgc range_b plate_n vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; as xsw_gp_p

* leakage element: two cut-off pmos in anti-series, sources and well on the midpoint
* the midpoint follows half of the gate's swing through xlkc and xlkd, and the devices'
* gates follow the midpoint through a source follower and xlkg, so each device sees a
* symmetric swing and the element does not rectify the data at any frequency
xlka_p gp leak_gate_p leak_mid_p leak_mid_p sg13_lv_pmos w=0.3u l=1u ; v_sg from the follower, a few na of channel current
xlkb_p vbg leak_gate_p leak_mid_p leak_mid_p sg13_lv_pmos w=0.3u l=1u ; as xlka_p
xlkc_p gp leak_mid_p cap_cmim w=3.65u l=3.65u ; 20 ff, sets the midpoint near half of the gate's swing against xlkd_p, the wells and the wiring
xlkd_p leak_mid_p vbg cap_cmim w=2.6u l=2.6u ; 10 ff, so mim rather than the unextracted well sets the ratio
xlkg_p leak_mid_p leak_gate_p cap_cmim w=2.6u l=2.6u ; carries the midpoint's swing above the follower's bandwidth
xlko_p vdd leak_mid_p leak_gate_p vss sg13_lv_nmos w=0.3u l=2u ; follower: its v_gs at 0.1 ua sets the pmos v_sg, and it draws nothing from the midpoint
xlki_p leak_gate_p iref vss vss sg13_lv_nmos w=0.5u l=8u ; about 0.1 ua from the tail mirror's gate line
xlka_n gn leak_gate_n leak_mid_n leak_mid_n sg13_lv_pmos w=0.3u l=1u ; as xlka_p
xlkb_n vbg leak_gate_n leak_mid_n leak_mid_n sg13_lv_pmos w=0.3u l=1u ; as xlka_p
xlkc_n gn leak_mid_n cap_cmim w=3.65u l=3.65u ; as xlkc_p
xlkd_n leak_mid_n vbg cap_cmim w=2.6u l=2.6u ; as xlkd_p
xlkg_n leak_mid_n leak_gate_n cap_cmim w=2.6u l=2.6u ; as xlkg_p
xlko_n vdd leak_mid_n leak_gate_n vss sg13_lv_nmos w=0.3u l=2u ; as xlko_p
xlki_n leak_gate_n iref vss vss sg13_lv_nmos w=0.5u l=8u ; as xlki_p

* reset to vbg while settle is high
xrs_p gp settle_b vbg vbg sg13_lv_pmos w=0.15u l=3.8u ; sets the reset time constant inside 0.1-0.3 us over the corners with the drawn gate's 0.23 pf, 40 ff of it wiring
xrs_n gn settle_b vbg vbg sg13_lv_pmos w=0.15u l=3.8u ; as xrs_p

* range and settle inverters
xinv_r_p range_b range vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the vgc-side pmos and the vy-side nmos gates
xinv_r_n range_b range vss vss sg13_lv_nmos w=1u l=0.13u ; as xinv_r_p
xinv_s_p settle_b settle vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; two small reset gates
xinv_s_n settle_b settle vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xinv_s_p

.ends gilbert_core
