* Sampling tap: s = (clk and en) or share, driving S_k on both sides
.subckt tap_gate clk en share top_p line_p top_n line_n vdd vss

* aoi21 gives sb, 0.3 um clk input to keep the clock buffer load at 32 taps small
xpd_clk sb clk mid vss sg13_lv_nmos w=0.3u l=0.13u
xpd_en mid en vss vss sg13_lv_nmos w=0.3u l=0.13u
xpd_share sb share vss vss sg13_lv_nmos w=0.15u l=0.13u
xpu_clk pu clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xpu_en pu en vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xpu_share sb share pu vdd sg13_lv_pmos w=0.45u l=0.13u

* s from sb
xinvn s sb vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp s sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* S_k at minimum width, because the unit-side junction is a gain error of c_u/Cu
xsn_p top_p s line_p vss sg13_lv_nmos w=0.15u l=0.13u
xsp_p top_p sb line_p vdd sg13_lv_pmos w=0.15u l=0.13u
xsn_n top_n s line_n vss sg13_lv_nmos w=0.15u l=0.13u
xsp_n top_n sb line_n vdd sg13_lv_pmos w=0.15u l=0.13u
.ends tap_gate
