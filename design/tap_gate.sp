* Sampling tap: s = (clk and en) or share, driving S_k on both sides
.subckt tap_gate clk en share top_p line_p top_n line_n vdd vss

* aoi21 gives the inner sb, 0.3 um clk input to keep the clock buffer load at 32 taps small
xpd_clk sbi clk mid vss sg13_lv_nmos w=0.3u l=0.13u
xpd_en mid en vss vss sg13_lv_nmos w=0.3u l=0.13u
xpd_share sbi share vss vss sg13_lv_nmos w=0.15u l=0.13u
xpu_clk pu clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xpu_en pu en vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xpu_share sbi share pu vdd sg13_lv_pmos w=0.45u l=0.13u

* s and sb drive 5 um of S_k gate each
xsn s sbi vss vss sg13_lv_nmos w=1u l=0.13u
xsp s sbi vdd vdd sg13_lv_pmos w=2u l=0.13u
xsbn sb s vss vss sg13_lv_nmos w=1.2u l=0.13u
xsbp sb s vdd vdd sg13_lv_pmos w=2.4u l=0.13u

* S_k, 2.5 um a device
* At ss_cold the gate reads about 120 kohm um near 0.55 V. A level that ends there (0.55 and
* 0.65 V) is the slowest sample, and 2.5 um with the 16 um IN_X settles it to 0.08 LSB in the
* 6.25 ns sample. Its unit-side junctions and overlap (about 4.3 fF) would be a gain error
* of 17 %, which the line-side DAC capacitors of the array carry back.
xsn_p top_p s line_p vss sg13_lv_nmos w=2.5u l=0.13u
xsp_p top_p sb line_p vdd sg13_lv_pmos w=2.5u l=0.13u
xsn_n top_n s line_n vss sg13_lv_nmos w=2.5u l=0.13u
xsp_n top_n sb line_n vdd sg13_lv_pmos w=2.5u l=0.13u
.ends tap_gate
