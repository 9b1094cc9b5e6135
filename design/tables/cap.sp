Switch terminal capacitance, on and off
@HEADER@

vsup vdd 0 {vdd}
vsig s 0 0.6

* ac drive on one terminal, the other held at the same dc level
vnoff dnoff s dc 0 ac 1
vnon dnon s dc 0 ac 1
vpoff dpoff s dc 0 ac 1
vpon dpon s dc 0 ac 1
xnoff dnoff 0 s 0 sg13_lv_nmos w=1u l=0.13u
xnon dnon vdd s 0 sg13_lv_nmos w=1u l=0.13u
xpoff dpoff vdd s vdd sg13_lv_pmos w=1u l=0.13u
xpon dpon 0 s vdd sg13_lv_pmos w=1u l=0.13u

.control
set wr_singlescale
foreach level 0.2 0.4 0.6 0.8 1.0
  alter vsig dc = $level
  ac lin 1 1meg 1meg
  let cnoff = -imag(i(vnoff))/(2*pi*1e6)
  let cnon = -imag(i(vnon))/(2*pi*1e6)
  let cpoff = -imag(i(vpoff))/(2*pi*1e6)
  let cpon = -imag(i(vpon))/(2*pi*1e6)
  echo "cap $level $&cnoff $&cnon $&cpoff $&cpon"
end
.endc
.end
