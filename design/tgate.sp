* CMOS transmission gate with its own enable inverter
.subckt tgate a b en vdd vss wn=0.3u wp=0.3u

* pass devices
xmn a en b vss sg13_lv_nmos w={wn} l=0.13u
xmp a enb b vdd sg13_lv_pmos w={wp} l=0.13u

* enable inverter, about fan-out 4 into the pmos gate
xinvn enb en vss vss sg13_lv_nmos w={max(0.3u, wp/8)} l=0.13u
xinvp enb en vdd vdd sg13_lv_pmos w={max(0.6u, wp/4)} l=0.13u
.ends tgate
