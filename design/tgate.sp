* CMOS transmission gate with its own enable inverter
.subckt tgate a b en vdd vss wn=0.3u wp=0.3u

* pass devices
xmn a en b vss sg13_lv_nmos w={wn} l=0.13u
xmp a enb b vdd sg13_lv_pmos w={wp} l=0.13u

* enable inverter, sized for the largest pass pmos (2 um) at about fan-out 3
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends tgate
