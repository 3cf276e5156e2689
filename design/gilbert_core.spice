.subckt gilbert_core vyp vyn vxp vxn outp outn tail vgc vbg range settle vdd vss

* vy pair
xm1 qp gp tail vss sg13_lv_nmos w=80u l=0.13u ng=80 ; 0.75 ma at 9.4 ua/um, the density of the vbg replica, low v_dssat for the 1.08 v stack
xm2 qn gn tail vss sg13_lv_nmos w=80u l=0.13u ng=80 ; as xm1

* cross-connected quad
xm3 outn vxp qp vss sg13_lv_nmos w=20u l=1.2u ng=4 ; w/l 17 trades overdrive at ss_cold against the vy pair's drain room at ss_hot, w*l 24 um2 for the weight offset
xm4 outp vxn qp vss sg13_lv_nmos w=20u l=1.2u ng=4 ; as xm3
xm5 outn vxn qn vss sg13_lv_nmos w=20u l=1.2u ng=4 ; as xm3
xm6 outp vxp qn vss sg13_lv_nmos w=20u l=1.2u ng=4 ; as xm3

* input capacitors, gate on the top plate
xca_p gp vyp cap_cmim w=6.3u l=6.3u ; c_a 60 ff, large against the gate's own capacitance so alpha is high and kt/c low
xcb_p gp bp cap_cmim w=6.3u l=6.3u ; c_b equal to c_a so the range doubles
xca_n gn vyn cap_cmim w=6.3u l=6.3u ; as xca_p
xcb_n gn bn cap_cmim w=6.3u l=6.3u ; as xcb_p

* range switches on the driven plates of c_b
xsw_yp_n vyp range_b bp vss sg13_lv_nmos w=2u l=0.13u ; nmos half, little use near vdd - 0.3 v
xsw_yp_p vyp range bp vdd sg13_lv_pmos w=24u l=0.13u ng=6 ; v_sg only 0.3 v above |v_t| at ss with vy at vdd - 0.3 v, so three times the vgc side: its r_on against c_b and bp's wiring set the low range's bandwidth
xsw_gp_n vgc range bp vss sg13_lv_nmos w=2u l=0.13u ; as xsw_yp_n
xsw_gp_p vgc range_b bp vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; differential current returns through the other side's switch, r_on c_b pole near 10 ghz at tt
xsw_yn_n vyn range_b bn vss sg13_lv_nmos w=2u l=0.13u ; as xsw_yp_n
xsw_yn_p vyn range bn vdd sg13_lv_pmos w=24u l=0.13u ng=6 ; as xsw_yp_p
xsw_gn_n vgc range bn vss sg13_lv_nmos w=2u l=0.13u ; as xsw_yp_n
xsw_gn_p vgc range_b bn vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; as xsw_gp_p

* gate dc from vbg, wells at vbg
xlk1_p gp vss lkp1 vbg sg13_lv_pmos w=0.15u l=12u ; pseudo-resistor of six minimum-width pmos in triode, near square-law symmetric so the gate swing does not rectify
xlk2_p lkp1 vss lkp2 vbg sg13_lv_pmos w=0.15u l=12u ; as xlk1_p
xlk3_p lkp2 vss lkp3 vbg sg13_lv_pmos w=0.15u l=12u ; as xlk1_p
xlk4_p lkp3 vss lkp4 vbg sg13_lv_pmos w=0.15u l=12u ; as xlk1_p
xlk5_p lkp4 vss lkp5 vbg sg13_lv_pmos w=0.15u l=12u ; as xlk1_p
xlk6_p lkp5 vss vbg vbg sg13_lv_pmos w=0.15u l=12u ; as xlk1_p
xlk1_n gn vss lkn1 vbg sg13_lv_pmos w=0.15u l=12u ; as xlk1_p
xlk2_n lkn1 vss lkn2 vbg sg13_lv_pmos w=0.15u l=12u ; as xlk1_p
xlk3_n lkn2 vss lkn3 vbg sg13_lv_pmos w=0.15u l=12u ; as xlk1_p
xlk4_n lkn3 vss lkn4 vbg sg13_lv_pmos w=0.15u l=12u ; as xlk1_p
xlk5_n lkn4 vss lkn5 vbg sg13_lv_pmos w=0.15u l=12u ; as xlk1_p
xlk6_n lkn5 vss vbg vbg sg13_lv_pmos w=0.15u l=12u ; as xlk1_p
xrs_p gp settle_b vbg vbg sg13_lv_pmos w=0.15u l=3.8u ; sets the reset time constant inside 0.1-0.3 us over the corners with the drawn gate's 0.23 pf, 40 ff of it wiring
xrs_n gn settle_b vbg vbg sg13_lv_pmos w=0.15u l=3.8u ; as xrs_p

* range and settle inverters
xinv_r_p range_b range vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the vgc-side pmos and the vy-side nmos gates
xinv_r_n range_b range vss vss sg13_lv_nmos w=1u l=0.13u ; as xinv_r_p
xinv_s_p settle_b settle vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; two small reset gates
xinv_s_n settle_b settle vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xinv_s_p

.ends gilbert_core
