.subckt cmfb vdd vss outp outn vcmref vbleed ota_tail enable

* common-mode sense
xrs_p outp sense vss rppd w=0.5u l=10u b=7 ; 43 kohm, costs 1.3 % of differential gain
xrs_n outn sense vss rppd w=0.5u l=10u b=7 ; as xrs_p
xcf_p sense outp cap_cmim w=2.6u l=2.6u ; 10 ff feed-forward, small as it loads each output
xcf_n sense outn cap_cmim w=2.6u l=2.6u ; as xcf_p

* ota
xm1 diode sense ota_tail vss sg13_lv_nmos w=3u l=2u ng=2 ; v_gs high enough for drain headroom, low enough to leave 0.16 v on ota_tail at ss_cold
xm2 vbleed vcmref ota_tail vss sg13_lv_nmos w=3u l=2u ng=2 ; twin of xm1
xm3 diode diode vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; v_sg below the bleed gates keeps xm1 saturated, long l for gain
xm4 vbleed diode vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; twin of xm3

* compensation
xcc vbleed vdd cap_cmim w=10u l=10u ; 150 ff beside the bleed gates sets the dominant pole

* holds the bleed gates at vdd while disabled
xoff vbleed enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; small beside xcc's 150 ff

.ends cmfb
