.subckt gilbert_core vyp vyn vxp vxn outp outn tail vgc vbg vlk range settle vdd vss

* vy pair
xm1 qp gp tail vss sg13_lv_nmos w=20u l=0.13u ng=20 ; 0.75 ma at v_ov near 0.15 v, 1 um fingers as in the vbg replica
xm2 qn gn tail vss sg13_lv_nmos w=20u l=0.13u ng=20 ; twin of xm1

* cross-connected quad
xm3 outn vxp qp vss sg13_lv_nmos w=20u l=0.8u ng=4 ; strong inversion and long l, w*l 16 um2 for offset
xm4 outp vxn qp vss sg13_lv_nmos w=20u l=0.8u ng=4 ; as xm3
xm5 outn vxn qn vss sg13_lv_nmos w=20u l=0.8u ng=4 ; as xm3
xm6 outp vxp qn vss sg13_lv_nmos w=20u l=0.8u ng=4 ; as xm3

* input capacitors, gate on the top plate
xca_p gp vyp cap_cmim w=4.8u l=4.8u ; c_a 35 ff, half of alpha_low
xcb_p gp bp cap_cmim w=4.8u l=4.8u ; c_b equal to c_a so the range doubles
xcg_p gp vgc cap_cmim w=4.5u l=4.5u ; c_gc 30 ff, alpha_low near 0.5 makes up the quad's low k
xca_n gn vyn cap_cmim w=4.8u l=4.8u ; as xca_p
xcb_n gn bn cap_cmim w=4.8u l=4.8u ; as xcb_p
xcg_n gn vgc cap_cmim w=4.5u l=4.5u ; as xcg_p

* range switches on the driven plates of c_b
xsw_yp_n vyp range_b bp vss sg13_lv_nmos w=2u l=0.13u ; nmos half, little use near vdd - 0.3 v
xsw_yp_p vyp range bp vdd sg13_lv_pmos w=8u l=0.13u ; r_on c_b pole above 10 ghz
xsw_gp_n vgc range bp vss sg13_lv_nmos w=2u l=0.13u ; as xsw_yp_n
xsw_gp_p vgc range_b bp vdd sg13_lv_pmos w=8u l=0.13u ; as xsw_yp_p
xsw_yn_n vyn range_b bn vss sg13_lv_nmos w=2u l=0.13u ; as xsw_yp_n
xsw_yn_p vyn range bn vdd sg13_lv_pmos w=8u l=0.13u ; as xsw_yp_p
xsw_gn_n vgc range bn vss sg13_lv_nmos w=2u l=0.13u ; as xsw_yp_n
xsw_gn_p vgc range_b bn vdd sg13_lv_pmos w=8u l=0.13u ; as xsw_yp_p

* gate dc from vbg, wells at vbg
xlk_p gp vlk vbg vbg sg13_lv_pmos w=0.15u l=1u ; copy of the vlk replica, weak inversion
xlk_n gn vlk vbg vbg sg13_lv_pmos w=0.15u l=1u ; as xlk_p
xrs_p gp settle_b vbg vbg sg13_lv_pmos w=0.15u l=12u ; long: reset time constant 0.11-0.25 us over the corners; 6 um gave 0.06 us at ff_cold and kept 2.2 mV of data at release
xrs_n gn settle_b vbg vbg sg13_lv_pmos w=0.15u l=12u ; as xrs_p

* range and settle inverters
xinv_r_p range_b range vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives four switch gates
xinv_r_n range_b range vss vss sg13_lv_nmos w=1u l=0.13u ; as xinv_r_p
xinv_s_p settle_b settle vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; two small reset gates
xinv_s_n settle_b settle vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xinv_s_p

* wire loads
xw_outp outp vss cparasitic c=12f
xw_outn outn vss cparasitic c=12f
xw_qp qp vss cparasitic c=6f
xw_qn qn vss cparasitic c=6f
xw_gp gp vss cparasitic c=3f
xw_gn gn vss cparasitic c=3f
xw_tail tail vss cparasitic c=10f

.ends gilbert_core
